startup: settle time of the precharge loop from a discharged bitline
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k
Vpre pre_s 0 {vdd}
Vpreb preb_s 0 0
Vseb seb_s 0 {vdd}
Vprex prex_s 0 0
Vlat lat 0 0
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f
.ic v(x1.q0)={vdd} v(x1.qb0)=0 v(x1.q1)={vdd} v(x1.qb1)=0 v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)={vdd} v(x1.qb15)=0 v(rbl)=0 v(x1.xsense.u)=0 v(x2.qb)={vdd}
.save v(rbl) v(x1.xsense.u)
* settle_ns: start of precharge to RBL within 10 mV of its 40 ns level for good;
* RBL and u at 5 ns and 40 ns for the record
.control
tran 10p 40n
meas tran vfin find v(rbl) at=40n
meas tran v5 find v(rbl) at=5n
meas tran u5 find v(x1.xsense.u) at=5n
meas tran u40 find v(x1.xsense.u) at=40n
let dev = abs(v(rbl) - vfin)
meas tran tlast when dev=0.01 cross=last
let settle_ns = tlast*1e9
let v_final_v = vfin
let v_5ns_v = v5
let u_5ns_v = u5
let u_40ns_v = u40
print settle_ns v_final_v v_5ns_v u_5ns_v u_40ns_v
.endc
.end
