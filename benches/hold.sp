hold: output held on a non-discharging read at 125 C, other cells storing 1
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300
Rrwl rwl_s rwl0 300
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f
* row 0 stores 0 (the cell read); rows 1 to 15 store 1 and leak RBL into the clamped RVG; Q starts 0
.ic v(x1.q0)=0 v(x1.qb0)={vdd} v(x1.q1)={vdd} v(x1.qb1)=0 v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)={vdd} v(x1.qb15)=0 v(x2.qb)={vdd}
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2.0n {vdd} 6.5n {vdd} 6.6n 0)
Vrwl rwl_s 0 pwl(0 0 2.0n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)
.csparam vh={vdd/2}
.save v(rbl) v(q)
* output_errors: Q rises through VDD/2 before the CLK-fall steps end; droop_mv: RBL at RWL
* rise less its lowest until RWL falls
.control
tran 10p 7.5n
meas tran vpre find v(rbl) at=1.29n
meas tran vrwl find v(rbl) at=2.05n
meas tran vlow min v(rbl) from=2.05n to=6.3n
meas tran qmax max v(q) from=0 to=7.5n
let vhalf = $&vh
let output_errors = qmax gt vhalf
let droop_mv = (vrwl - vlow)*1e3
let handover_mv = (vpre - vrwl)*1e3
let v_pre_v = vpre
print output_errors droop_mv v_pre_v handover_mv
.endc
.end
