* colread: read swing and release of one column (column + dout), schematic with wire loads.
* Driven: the phase signals and RWL0/RWL1 by PWL sources through 300 ohm with 100 ps edges in the
* order of architecture section 2, three cycles (CLK rises at 1, 11, 21 ns): a read of row 1
* (storing 0), then row 0 (storing 1) twice, so 1 after 0 and 1 after 1; the other 14 cells store 1.
* Loaded: X by dout, Q by 6.7 fF (dfxtp_1 D pin plus 5 fF).
* Prints (worst of the two reads of 1): swing_v = RBL at RWL 50% minus the lowest RBL of that access
* phase; v_rel_v = RBL where MN10's gate falls through VDD/2 (RVG released); v_pre_v = highest RBL
* at RWL 50%; t_rwl_q_ns = RWL 50% to Q 50% on the 1 after 0; c_ratio = C_BL/(C_BL + C_VG) from the
* charge shared after release, (V_end - V_vg,rel)/(V_rel - V_vg,rel), V_end the mean of RBL and RVG
* at the end of the access phase; read_errors = Q wrong at the end of an access phase (0, 1, 1).
.include $ROOT/cells/column.sp
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k
* CLK rises at 1, 11, 21 ns and falls at 6, 16, 26 ns; steps of 200 ps: PRE/PRE_B, SE_B, PREX_B, LAT, RWL
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd} 21.3n {vdd} 21.4n 0 26.7n 0 26.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0 21.3n 0 21.4n {vdd} 26.7n {vdd} 26.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0 16.7n 0 16.8n {vdd} 21.5n {vdd} 21.6n 0 26.7n 0 26.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0 21.7n 0 21.8n {vdd} 26.7n {vdd} 26.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12n {vdd} 16.5n {vdd} 16.6n 0 21.9n 0 22n {vdd} 26.5n {vdd} 26.6n 0)
Vrwl0 rwl0_s 0 pwl(0 0 12n 0 12.1n {vdd} 16.3n {vdd} 16.4n 0 22n 0 22.1n {vdd} 26.3n {vdd} 26.4n 0)
Vrwl1 rwl1_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300
Rrwl0 rwl0_s rwl0 300
Rrwl1 rwl1_s rwl1 300
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f
* row 1 stores 0, all others 1; Q starts at 1 so the read of 0 must pull it low
.ic v(x1.xc0.q)={vdd} v(x1.xc0.qb)=0 v(x1.xc1.q)=0 v(x1.xc1.qb)={vdd} v(x1.xc2.q)={vdd} v(x1.xc2.qb)=0 v(x1.xc3.q)={vdd} v(x1.xc3.qb)=0 v(x1.xc4.q)={vdd} v(x1.xc4.qb)=0 v(x1.xc5.q)={vdd} v(x1.xc5.qb)=0 v(x1.xc6.q)={vdd} v(x1.xc6.qb)=0 v(x1.xc7.q)={vdd} v(x1.xc7.qb)=0 v(x1.xc8.q)={vdd} v(x1.xc8.qb)=0 v(x1.xc9.q)={vdd} v(x1.xc9.qb)=0 v(x1.xc10.q)={vdd} v(x1.xc10.qb)=0 v(x1.xc11.q)={vdd} v(x1.xc11.qb)=0 v(x1.xc12.q)={vdd} v(x1.xc12.qb)=0 v(x1.xc13.q)={vdd} v(x1.xc13.qb)=0 v(x1.xc14.q)={vdd} v(x1.xc14.qb)=0 v(x1.xc15.q)={vdd} v(x1.xc15.qb)=0 v(x2.m)={vdd}
.csparam vh={vdd/2}
.save v(rbl) v(rvg) v(rwl0) v(q) v(x1.xsense.g10)
.control
tran 10p 30n
* read of 1 after 0 (CLK rise at 11 ns)
meas tran twb when v(rwl0)=$&vh rise=1 from=11n
meas tran pb find v(rbl) at=$&twb
meas tran mb min v(rbl) from=$&twb to=16n
meas tran trb when v(x1.xsense.g10)=$&vh fall=1 from=$&twb to=16n
meas tran relb find v(rbl) at=$&trb
meas tran gvb find v(rvg) at=$&trb
meas tran eb1 find v(rbl) at=15.9n
meas tran eb2 find v(rvg) at=15.9n
meas tran tqb when v(q)=$&vh rise=1 from=$&twb to=16n
* read of 1 after 1 (CLK rise at 21 ns)
meas tran twc when v(rwl0)=$&vh rise=1 from=21n
meas tran pc find v(rbl) at=$&twc
meas tran mc min v(rbl) from=$&twc to=26n
meas tran trc when v(x1.xsense.g10)=$&vh fall=1 from=$&twc to=26n
meas tran relc find v(rbl) at=$&trc
meas tran gvc find v(rvg) at=$&trc
meas tran ec1 find v(rbl) at=25.9n
meas tran ec2 find v(rvg) at=25.9n
* Q at the end of each access phase: 0, 1, 1
meas tran qa find v(q) at=6.2n
meas tran qb find v(q) at=16.2n
meas tran qc find v(q) at=26.2n
let swing_v = max(pb - mb, pc - mc)
let v_rel_v = min(relb, relc)
let v_pre_v = max(pb, pc)
let t_rwl_q_ns = (tqb - twb)*1e9
let rb = ((eb1 + eb2)/2 - gvb)/(relb - gvb)
let rc = ((ec1 + ec2)/2 - gvc)/(relc - gvc)
let c_ratio = min(rb, rc)
let read_errors = (qa gt $&vh) + (qb lt $&vh) + (qc lt $&vh)
print swing_v v_rel_v v_pre_v t_rwl_q_ns c_ratio read_errors
.endc
.end
