din_write: WBL or WBLB at 10% of VDD after WDEN 50%, one drawn din on one extracted column
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* clock through 50 ohm, 100 ps edges; CLK rises at 1 and 11 ns
Vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_s clk 50

* data through 1 kohm: 1 for the first write, 0 for the second
Vd d_s 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
Rd d_s d 1k

* write phases through 300 ohm, 100 ps edges: PREW_B high from CLK rise to after WDEN falls;
* WDEN and the written row's WWL high 1.2 to 5.2 ns after CLK rise, as ctrl raises WDEN with
* the replica's decode, after the register's DB has
* settled (0.81 ns after CLK at fs_cold, extracted din)
Vprew prew_s 0 pwl(0 0 1.05n 0 1.15n {vdd} 6.35n {vdd} 6.45n 0 11.05n 0 11.15n {vdd} 16.35n {vdd} 16.45n 0)
Rprew prew_s prew_b 300
Vwden wden_s 0 pwl(0 0 2.15n 0 2.25n {vdd} 6.15n {vdd} 6.25n 0 12.15n 0 12.25n {vdd} 16.15n {vdd} 16.25n 0)
Rwden wden_s wden 300
Vwwl wwl_s 0 pwl(0 0 2.15n 0 2.25n {vdd} 6.15n {vdd} 6.25n 0 12.15n 0 12.25n {vdd} 16.15n {vdd} 16.25n 0)
Rwwl wwl_s wwl0 300

* read side idle: divider on, RBL precharged, sense reset, X held by a resistor
Vpre pre 0 {vdd}
Vpreb preb 0 0
Vseb seb 0 {vdd}
Rx x vdd 10k

* din under test on the column it drives; row 0 (farthest from din) is written
Xdin d clk wden prew_b wbl wblb vdd 0 din
X1 wbl wblb wwl0 wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column

* row 0 starts at 0 and is written 1, then 0; the other rows alternate
.ic v(x1.q0)=0 v(x1.qb0)={vdd} v(x1.q1)={vdd} v(x1.qb1)=0 v(x1.q2)=0 v(x1.qb2)={vdd} v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)=0 v(x1.qb4)={vdd} v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)=0 v(x1.qb6)={vdd} v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)=0 v(x1.qb8)={vdd} v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)=0 v(x1.qb10)={vdd} v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)=0 v(x1.qb12)={vdd} v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)=0 v(x1.qb14)={vdd} v(x1.q15)={vdd} v(x1.qb15)=0
.save v(vdd) v(wden) v(wbl) v(wblb)

.control
tran 5p 20n

* the write of 1 pulls WBLB low, the write of 0 pulls WBL low; a fall that is not found keeps
* its 1 s start value, and then no figure is printed
meas tran vsup find v(vdd) at=0.5n
let vhalf = 0.5*vsup
let v10 = 0.1*vsup
let te1 = 1
let te0 = 1
let tl1 = 1
let tl0 = 1
meas tran te1 when v(wden)=$&vhalf rise=1 from=1n to=10n
meas tran te0 when v(wden)=$&vhalf rise=1 from=11n to=20n
meas tran tl1 when v(wblb)=$&v10 fall=1 from=1n to=10n
meas tran tl0 when v(wbl)=$&v10 fall=1 from=11n to=20n
let found = (te1 lt 1) + (te0 lt 1) + (tl1 lt 1) + (tl0 lt 1)
let d1 = tl1 - te1
let d0 = tl0 - te0
* worst of the two: max(a, b) = (a + b + |a - b|)/2
let t_line_ns = (d1 + d0 + abs(d1 - d0))/2*1e9
if found = 4
  print t_line_ns
else
  echo din_write: no t_line_ns as a write line or a WDEN edge was not found
end
.endc
.end
