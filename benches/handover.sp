handover: sense nodes at the CLK-rise hand-over after a read of 1, SE_B skewed against PRE_B

* supply, tied-off lines, write bitlines held precharged
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* CLK rises at 1 and 11 ns, falls at 6 and 16 ns; 300 ohm, 100 ps edges, 200 ps steps; in the
* second cycle SE_B starts to fall skew after PRE_B starts to rise (200 ps as the ctrl orders it)
.param skew=200p
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} {11.3n+skew} {vdd} {11.4n+skew} 0 16.7n 0 16.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12n {vdd} 16.5n {vdd} 16.6n 0)
Vrwl0 rwl0_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)
Vrwl1 rwl1_s 0 pwl(0 0 12n 0 12.1n {vdd} 16.3n {vdd} 16.4n 0)
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300
Rrwl0 rwl0_s rwl0 300
Rrwl1 rwl1_s rwl1 300

* column reading row 0 (storing 1), then row 1 (storing 0); the others store 1
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f
.ic v(x1.q0)={vdd} v(x1.qb0)=0 v(x1.q1)=0 v(x1.qb1)={vdd} v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0
.ic v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0
.ic v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0
.ic v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)={vdd} v(x1.qb15)=0
.ic v(x2.qb)={vdd}

.csparam vh={vdd/2}
.save v(rbl) v(rvg) v(x) v(q) v(rwl1) v(x1.xsense.y)
.control
tran 10p 18n
* y, X and RVG at the second CLK rise (reset after the read of 1)
meas tran y_clk_v find v(x1.xsense.y) at=11n
meas tran x_clk_v find v(x) at=11n
meas tran rvg_clk_v find v(rvg) at=11n
* highest y and lowest X from the CLK rise to RWL 50% (a false 1 in the hand-over)
meas tran tw when v(rwl1)=$&vh rise=1 from=11n to=16n
meas tran y_max_v max v(x1.xsense.y) from=11n to=$&tw
meas tran x_min_v min v(x) from=11n to=$&tw
* Q at the end of each access phase: 1, then 0
meas tran qa find v(q) at=6.2n
meas tran qb find v(q) at=16.2n
let read_errors = (qa lt $&vh) + (qb gt $&vh)
print y_clk_v x_clk_v rvg_clk_v y_max_v x_min_v read_errors
.endc
.end
