* inreg stand-ins: a register with a known setup s and hold h, and idle loads
* The clock is delayed 1 ns; sampler A sees D delayed 1 ns + s, sampler B 1 ns - h. Both are
* transparent while the delayed clock is low and hold while it is high, so at CLK rise A holds D
* from s before the edge and B from h after it. Q takes their word if they agree and keeps its
* old word if not; with dead=1 Q never moves. The din stand-in is such a register, its Q the
* inner node DQ as in the drawn din.
.model ideal_switch sw vt=0.9 vh=0.05 ron=10 roff=1e12
.subckt dff D CLK Q QB VDD VSS s=0.1n h=0.1n dead=0
* ideal delays, matched lines driven and ended in 50 ohm
Eck ck_in VSS CLK VSS 1
Rck ck_in ck_line 50
Tck ck_line VSS ck_end VSS Z0=50 TD=1n
Rck_end ck_end VSS 50
Eckd ck VSS ck_end VSS 2
Bckn ckn VSS V = v(VDD) - v(ck)
Ea a_in VSS D VSS 1
Ra a_in a_line 50
Ta a_line VSS a_end VSS Z0=50 TD={1n + s}
Ra_end a_end VSS 50
Ead a VSS a_end VSS 2
Eb b_in VSS D VSS 1
Rb b_in b_line 50
Tb b_line VSS b_end VSS Z0=50 TD={1n - h}
Rb_end b_end VSS 50
Ebd b VSS b_end VSS 2

* samplers, transparent while the delayed clock is low
Sa a la ckn VSS ideal_switch
Ca la VSS 10f
Sb b lb ckn VSS ideal_switch
Cb lb VSS 10f

* word, then the output latch, transparent while the delayed clock is high
Bword word VSS V = {dead} > 0.5 ? 0 : ((v(la) > v(VDD)/2 && v(lb) > v(VDD)/2) ? v(VDD) : ((v(la) < v(VDD)/2 && v(lb) < v(VDD)/2) ? 0 : v(qs)))
Sq word qs ck VSS ideal_switch
Cq qs VSS 10f
Eq Q VSS qs VSS 1
Bqb QB VSS V = v(VDD) - v(Q)
.ends dff

.subckt ctrl CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD VSS
Rpre PRE VDD 1k
Rpre_b PRE_B VSS 1k
Rse_b SE_B VDD 1k
Rprex_b PREX_B VSS 1k
Rlat LAT VSS 1k
Rren REN VSS 1k
Rwen WEN VSS 1k
Rwden WDEN VSS 1k
Rprew_b PREW_B VSS 1k
.ends ctrl

.subckt predec A0 A1 A2 A3 P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 VDD VSS
R0 P0_0 VSS 1k
R1 P0_1 VSS 1k
R2 P0_2 VSS 1k
R3 P0_3 VSS 1k
R4 P1_0 VSS 1k
R5 P1_1 VSS 1k
R6 P1_2 VSS 1k
R7 P1_3 VSS 1k
.ends predec

.subckt din D CLK WDEN PREW_B WBL WBLB VDD VSS s=0.1n h=0.1n dead=0
XREG D CLK DQ DQB VDD VSS dff s={s} h={h} dead={dead}
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k
.ends din
