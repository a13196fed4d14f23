holdlong: time Q holds with CLK held high at 125 C (longest CLK-high time)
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
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd})
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd})
Vlat lat_s 0 pwl(0 0 1.9n 0 2.0n {vdd})
Vrwl rwl_s 0 pwl(0 0 2.0n 0 2.1n {vdd})
.csparam vh={vdd/2}
.save v(rbl) v(x2.xb)
* q_held_ns: CLK rise to XB, the static inverter of X (the Q driver's input), rising through
* VDD/2 (or the run's 1999 ns);
* droop_mv_per_us: RBL droop rate over the first 100 ns after RWL rise
.control
tran 100p 2u 0 1n
meas tran v2 find v(rbl) at=2.1n
meas tran v100 find v(rbl) at=102.1n
meas tran xbmax max v(x2.xb) from=2n to=2u
let droop_mv_per_us = (v2 - v100)*1e4
if xbmax lt $&vh
  let q_held_ns = 1999
else
  meas tran tflip when v(x2.xb)=$&vh rise=1 from=2n
  let q_held_ns = (tflip - 1n)*1e9
end
print q_held_ns
print droop_mv_per_us
.endc
.end
