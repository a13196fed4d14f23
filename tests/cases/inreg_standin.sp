* inreg stand-ins: a register with a known setup s and hold h, and idle loads
* The clock is delayed 1 ns; sampler A sees D delayed 1 ns + s, sampler B 1 ns - h. Both are
* transparent while the delayed clock is low and hold while it is high, so at CLK rise A holds D
* from s before the edge and B from h after it. Q takes their word if they agree and keeps its
* old word if not; with dead=1 Q never moves.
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

.subckt decoder A0 A1 A2 A3 EN SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 VDD VSS
R0 SELB0 VDD 1k
R1 SELB1 VDD 1k
R2 SELB2 VDD 1k
R3 SELB3 VDD 1k
R4 SELB4 VDD 1k
R5 SELB5 VDD 1k
R6 SELB6 VDD 1k
R7 SELB7 VDD 1k
R8 SELB8 VDD 1k
R9 SELB9 VDD 1k
R10 SELB10 VDD 1k
R11 SELB11 VDD 1k
R12 SELB12 VDD 1k
R13 SELB13 VDD 1k
R14 SELB14 VDD 1k
R15 SELB15 VDD 1k
.ends decoder

.subckt wdrv WBL WBLB D WDEN PREW_B VDD VSS
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k
.ends wdrv
