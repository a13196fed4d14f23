coupling: RBL disturbed by a write of another row in the same cycle

* supply and tied-off lines
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* CLK rises at 1, 11, 21, 31 ns and falls 5 ns later; 300 ohm, 100 ps edges, 200 ps steps
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd} 21.3n {vdd} 21.4n 0 26.7n 0 26.8n {vdd} 31.3n {vdd} 31.4n 0 36.7n 0 36.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0 21.3n 0 21.4n {vdd} 26.7n {vdd} 26.8n 0 31.3n 0 31.4n {vdd} 36.7n {vdd} 36.8n 0)
Vprew prew_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0 21.3n 0 21.4n {vdd} 26.7n {vdd} 26.8n 0 31.3n 0 31.4n {vdd} 36.7n {vdd} 36.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0 16.7n 0 16.8n {vdd} 21.5n {vdd} 21.6n 0 26.7n 0 26.8n {vdd} 31.5n {vdd} 31.6n 0 36.7n 0 36.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0 21.7n 0 21.8n {vdd} 26.7n {vdd} 26.8n 0 31.7n 0 31.8n {vdd} 36.7n {vdd} 36.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12n {vdd} 16.5n {vdd} 16.6n 0 21.9n 0 22n {vdd} 26.5n {vdd} 26.6n 0 31.9n 0 32n {vdd} 36.5n {vdd} 36.6n 0)
Vrwl1 rwl1_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0 12n 0 12.1n {vdd} 16.3n {vdd} 16.4n 0 22n 0 22.1n {vdd} 26.3n {vdd} 26.4n 0 32n 0 32.1n {vdd} 36.3n {vdd} 36.4n 0)
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rprew prew_s prew 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300
Rrwl1 rwl1_s rwl1 300

* reads of row 1 in every cycle: the first settles the history, the second has no write, the
* third writes 1 into row 5 (WBLB falls), the fourth writes 0 (WBL falls)
Vwden wden_s 0 pwl(0 0 21.9n 0 22n {vdd} 26.5n {vdd} 26.6n 0 31.9n 0 32n {vdd} 36.5n {vdd} 36.6n 0)
Vwwl5 wwl5_s 0 pwl(0 0 22n 0 22.1n {vdd} 26.3n {vdd} 26.4n 0 32n 0 32.1n {vdd} 36.3n {vdd} 36.4n 0)
Vd d_s 0 pwl(0 0 21.3n 0 21.4n {vdd} 31.3n {vdd} 31.4n 0)
Rwden wden_s wden 300
Rwwl5 wwl5_s wwl5 300
Rd d_s d 1k

* column reading row 1 (storing 0), its write driver and output
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwl5 wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
Xw wbl wblb d wden prew vdd 0 wdrv
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f

* every cell stores 0 (least C_BL, most coupling); Q starts at 1
.ic v(x1.q0)=0 v(x1.qb0)={vdd} v(x1.q1)=0 v(x1.qb1)={vdd} v(x1.q2)=0 v(x1.qb2)={vdd} v(x1.q3)=0 v(x1.qb3)={vdd}
.ic v(x1.q4)=0 v(x1.qb4)={vdd} v(x1.q5)=0 v(x1.qb5)={vdd} v(x1.q6)=0 v(x1.qb6)={vdd} v(x1.q7)=0 v(x1.qb7)={vdd}
.ic v(x1.q8)=0 v(x1.qb8)={vdd} v(x1.q9)=0 v(x1.qb9)={vdd} v(x1.q10)=0 v(x1.qb10)={vdd} v(x1.q11)=0 v(x1.qb11)={vdd}
.ic v(x1.q12)=0 v(x1.qb12)={vdd} v(x1.q13)=0 v(x1.qb13)={vdd} v(x1.q14)=0 v(x1.qb14)={vdd} v(x1.q15)=0 v(x1.qb15)={vdd}
.ic v(x2.qb)=0

.csparam vh={vdd/2}
.save v(rbl) v(q) v(rwl1)
.control
tran 10p 40n
* fall of RBL in each cycle, from its level at the end of precharge to its lowest before the CLK
* fall, so that a precharge level that drifts from cycle to cycle is not taken for coupling and
* a write line that falls before RWL does is
meas tran tw1 when v(rwl1)=$&vh rise=1 from=11n to=16n
meas tran tw2 when v(rwl1)=$&vh rise=1 from=21n to=26n
meas tran tw3 when v(rwl1)=$&vh rise=1 from=31n to=36n
meas tran p1 find v(rbl) at=11.29n
meas tran p2 find v(rbl) at=21.29n
meas tran p3 find v(rbl) at=31.29n
meas tran m1 min v(rbl) from=$&tw1 to=16n
meas tran m2 min v(rbl) from=$&tw2 to=26n
meas tran m3 min v(rbl) from=$&tw3 to=36n
* Q at the end of each access phase must read 0
meas tran qa find v(q) at=16.2n
meas tran qb find v(q) at=26.2n
meas tran qc find v(q) at=36.2n
let coupling_mv = (max(p2 - m2, p3 - m3) - (p1 - m1))*1e3
let rbl_low_v = min(m1, min(m2, m3))
let read_errors = (qa gt $&vh) + (qb gt $&vh) + (qc gt $&vh)
print coupling_mv rbl_low_v read_errors
.endc
.end
