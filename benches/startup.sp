* startup: start-up of the threshold-tracking precharge loop from a fully discharged bitline;
* column + dout, schematic with wire loads.
* Driven: PRE high, PRE_B low, SE_B high and PREX_B low (precharge) from t = 0 for 40 ns, each through
* 300 ohm from a DC source; all word lines low, all cells storing 1 (.ic). RBL = u = 0 V at t = 0.
* Loaded: X by dout, Q by 6.7 fF.
* Prints: settle_ns = time from t = 0 (start of precharge) until RBL stays within 10 mV of its level
* at 40 ns; v_final_v = that level; v_5ns_v = RBL at 5 ns.
.include $ROOT/cells/column.sp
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
.ic v(x1.xc0.q)={vdd} v(x1.xc0.qb)=0 v(x1.xc1.q)={vdd} v(x1.xc1.qb)=0 v(x1.xc2.q)={vdd} v(x1.xc2.qb)=0 v(x1.xc3.q)={vdd} v(x1.xc3.qb)=0 v(x1.xc4.q)={vdd} v(x1.xc4.qb)=0 v(x1.xc5.q)={vdd} v(x1.xc5.qb)=0 v(x1.xc6.q)={vdd} v(x1.xc6.qb)=0 v(x1.xc7.q)={vdd} v(x1.xc7.qb)=0 v(x1.xc8.q)={vdd} v(x1.xc8.qb)=0 v(x1.xc9.q)={vdd} v(x1.xc9.qb)=0 v(x1.xc10.q)={vdd} v(x1.xc10.qb)=0 v(x1.xc11.q)={vdd} v(x1.xc11.qb)=0 v(x1.xc12.q)={vdd} v(x1.xc12.qb)=0 v(x1.xc13.q)={vdd} v(x1.xc13.qb)=0 v(x1.xc14.q)={vdd} v(x1.xc14.qb)=0 v(x1.xc15.q)={vdd} v(x1.xc15.qb)=0 v(rbl)=0 v(x1.xsense.u)=0 v(x2.m)=0
.save v(rbl)
.control
tran 10p 40n
meas tran vfin find v(rbl) at=40n
meas tran v5 find v(rbl) at=5n
let dev = abs(v(rbl) - vfin)
meas tran tlast when dev=0.01 cross=last
let settle_ns = tlast*1e9
let v_final_v = vfin
let v_5ns_v = v5
print settle_ns v_final_v v_5ns_v
.endc
.end
