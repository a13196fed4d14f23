colread: read swing and release of one column on both backgrounds
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* phases, 200 ps steps; CLK rises at 1, 11, 21 ns and falls at 6, 16, 26 ns
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd} 21.3n {vdd} 21.4n 0 26.7n 0 26.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0 21.3n 0 21.4n {vdd} 26.7n {vdd} 26.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0 16.7n 0 16.8n {vdd} 21.5n {vdd} 21.6n 0 26.7n 0 26.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0 21.7n 0 21.8n {vdd} 26.7n {vdd} 26.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12n {vdd} 16.5n {vdd} 16.6n 0 21.9n 0 22n {vdd} 26.5n {vdd} 26.6n 0)

* reads: row 1 (stores 0), then row 0 (stores 1) twice: 1 after 0, 1 after 1
Vrwl0 rwl0_s 0 pwl(0 0 12n 0 12.1n {vdd} 16.3n {vdd} 16.4n 0 22n 0 22.1n {vdd} 26.3n {vdd} 26.4n 0)
Vrwl1 rwl1_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)

* background of 1s: the other 14 cells store 1 (heaviest RBL, access taken here)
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

* background of 0s: the other 14 cells store 0 (lightest RBL, most swing)
Rpre_z pre_s pre_z 300
Rpreb_z preb_s preb_z 300
Rseb_z seb_s seb_z 300
Rprex_z prex_s prex_z 300
Rlat_z lat_s lat_z 300
Rrwl0_z rwl0_s rwl0_z 300
Rrwl1_z rwl1_s rwl1_z 300
X3 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0_z rwl1_z rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_z rvg_z pre_z preb_z seb_z x_z vdd 0 column
X4 x_z prex_z lat_z q_z vdd 0 dout
Cq_z q_z 0 6.7f

* Q starts at 1 so the read of 0 must pull it low
.ic v(x1.q0)={vdd} v(x1.qb0)=0 v(x1.q1)=0 v(x1.qb1)={vdd} v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)={vdd} v(x1.qb15)=0 v(x2.qb)=0
.ic v(x3.q0)={vdd} v(x3.qb0)=0 v(x3.q1)=0 v(x3.qb1)={vdd} v(x3.q2)=0 v(x3.qb2)={vdd} v(x3.q3)=0 v(x3.qb3)={vdd} v(x3.q4)=0 v(x3.qb4)={vdd} v(x3.q5)=0 v(x3.qb5)={vdd} v(x3.q6)=0 v(x3.qb6)={vdd} v(x3.q7)=0 v(x3.qb7)={vdd} v(x3.q8)=0 v(x3.qb8)={vdd} v(x3.q9)=0 v(x3.qb9)={vdd} v(x3.q10)=0 v(x3.qb10)={vdd} v(x3.q11)=0 v(x3.qb11)={vdd} v(x3.q12)=0 v(x3.qb12)={vdd} v(x3.q13)=0 v(x3.qb13)={vdd} v(x3.q14)=0 v(x3.qb14)={vdd} v(x3.q15)=0 v(x3.qb15)={vdd} v(x4.qb)=0
.csparam vh={vdd/2}
.save v(rbl) v(rvg) v(rwl0) v(q) v(x1.xsense.g10) v(rbl_z) v(rvg_z) v(rwl0_z) v(q_z) v(x3.xsense.g10)
.control
tran 10p 30n

* background of 1s: 1 after 0 (CLK rise at 11 ns), 1 after 1 (21 ns)
meas tran twb when v(rwl0)=$&vh rise=1 from=11n
meas tran pb find v(rbl) at=$&twb
meas tran mb min v(rbl) from=$&twb to=16n
meas tran trb when v(x1.xsense.g10)=$&vh fall=1 from=$&twb to=16n
meas tran relb find v(rbl) at=$&trb
meas tran gvb find v(rvg) at=$&trb
meas tran eb1 find v(rbl) at=15.9n
meas tran eb2 find v(rvg) at=15.9n
meas tran tqb when v(q)=$&vh rise=1 from=$&twb to=16n
meas tran twc when v(rwl0)=$&vh rise=1 from=21n
meas tran pc find v(rbl) at=$&twc
meas tran mc min v(rbl) from=$&twc to=26n
meas tran trc when v(x1.xsense.g10)=$&vh fall=1 from=$&twc to=26n
meas tran relc find v(rbl) at=$&trc
meas tran gvc find v(rvg) at=$&trc
meas tran ec1 find v(rbl) at=25.9n
meas tran ec2 find v(rvg) at=25.9n

* background of 0s: the same reads
meas tran twb_z when v(rwl0_z)=$&vh rise=1 from=11n
meas tran pb_z find v(rbl_z) at=$&twb_z
meas tran mb_z min v(rbl_z) from=$&twb_z to=16n
meas tran trb_z when v(x3.xsense.g10)=$&vh fall=1 from=$&twb_z to=16n
meas tran relb_z find v(rbl_z) at=$&trb_z
meas tran gvb_z find v(rvg_z) at=$&trb_z
meas tran eb_z1 find v(rbl_z) at=15.9n
meas tran eb_z2 find v(rvg_z) at=15.9n
meas tran twc_z when v(rwl0_z)=$&vh rise=1 from=21n
meas tran pc_z find v(rbl_z) at=$&twc_z
meas tran mc_z min v(rbl_z) from=$&twc_z to=26n
meas tran trc_z when v(x3.xsense.g10)=$&vh fall=1 from=$&twc_z to=26n
meas tran relc_z find v(rbl_z) at=$&trc_z
meas tran gvc_z find v(rvg_z) at=$&trc_z
meas tran ec_z1 find v(rbl_z) at=25.9n
meas tran ec_z2 find v(rvg_z) at=25.9n

* Q at the end of each access phase: 0, 1, 1 in both columns
meas tran qa find v(q) at=6.2n
meas tran qb find v(q) at=16.2n
meas tran qc find v(q) at=26.2n
meas tran qa_z find v(q_z) at=6.2n
meas tran qb_z find v(q_z) at=16.2n
meas tran qc_z find v(q_z) at=26.2n

* worst over both reads of 1 and both backgrounds
let swing_one_v = max(pb - mb, pc - mc)
let swing_zero_v = max(pb_z - mb_z, pc_z - mc_z)
let swing_v = max(swing_one_v, swing_zero_v)
let v_rel_v = min(min(relb, relc), min(relb_z, relc_z))
let v_pre_v = max(max(pb, pc), max(pb_z, pc_z))
let t_rwl_q_ns = (tqb - twb)*1e9
let rb = ((eb1 + eb2)/2 - gvb)/(relb - gvb)
let rc = ((ec1 + ec2)/2 - gvc)/(relc - gvc)
let rb_z = ((eb_z1 + eb_z2)/2 - gvb_z)/(relb_z - gvb_z)
let rc_z = ((ec_z1 + ec_z2)/2 - gvc_z)/(relc_z - gvc_z)
let c_ratio = min(min(rb, rc), min(rb_z, rc_z))
let read_errors = (qa gt $&vh) + (qb lt $&vh) + (qc lt $&vh) + (qa_z gt $&vh) + (qb_z lt $&vh) + (qc_z lt $&vh)
print swing_v swing_one_v swing_zero_v v_rel_v v_pre_v t_rwl_q_ns c_ratio read_errors
.endc
.end
