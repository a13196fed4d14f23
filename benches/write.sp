write: write time and write errors of one cell on a loaded write bitline pair

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrbl rbl 0 {vdd}

* phase signals and write wordline, 300 ohm source impedance, 100 ps edges
Vprew prew_s 0 PWL(0 0 5n 0 5.1n {vdd} 10.3n {vdd} 10.4n 0 15n 0 15.1n {vdd} 20.3n {vdd} 20.4n 0
+ 25n 0 25.1n {vdd} 30.3n {vdd} 30.4n 0)
Rprew prew_s prew_b 300
Vwden wden_s 0 PWL(0 0 5.6n 0 5.7n {vdd} 10.15n {vdd} 10.25n 0 15.6n 0 15.7n {vdd} 20.15n {vdd}
+ 20.25n 0 25.6n 0 25.7n {vdd} 30.15n {vdd} 30.25n 0)
Rwden wden_s wden 300
Vwwl wwl_s 0 PWL(0 0 5.6n 0 5.7n {vdd} 10n {vdd} 10.1n 0 15.6n 0 15.7n {vdd} 20n {vdd} 20.1n 0
+ 25.6n 0 25.7n {vdd} 30n {vdd} 30.1n 0)
Rwwl wwl_s wwl5 300

* clock of the data register: rises at 4.5, 14.5 and 24.5 ns, 1.1 ns ahead of WDEN and the
* wordline as ctrl times them after CLK rise, through 50 ohm
Vclk clk_s 0 PULSE(0 {vdd} 4.45n 0.1n 0.1n 4.9n 10n)
Rclk clk_s clk 50

* data: 0 before the first write, then 1, 0, 1, each 1.2 ns ahead of its CLK rise, through 1 kohm
Vd d_s 0 PWL(0 0 3.3n 0 3.4n {vdd} 13.3n {vdd} 13.4n 0 23.3n 0 23.4n {vdd})
Rd d_s d 1k

* data register and write driver of one column, drawn
Xdin d clk wden prew_b wbl wblb vdd vss din

* column wire loads of WBL and WBLB (owned by column in the macro)
Cwbl  wbl  vss 8f
Cwblb wblb vss 8f

Xc0  wbl wblb vss  vss rbl vss q0 qb0 vdd vss bitcell
Xc1  wbl wblb vss  vss rbl vss q1 qb1 vdd vss bitcell
Xc2  wbl wblb vss  vss rbl vss q2 qb2 vdd vss bitcell
Xc3  wbl wblb vss  vss rbl vss q3 qb3 vdd vss bitcell
Xc4  wbl wblb vss  vss rbl vss q4 qb4 vdd vss bitcell
Xc5  wbl wblb wwl5 vss rbl vss q5 qb5 vdd vss bitcell
Xc6  wbl wblb vss  vss rbl vss q6 qb6 vdd vss bitcell
Xc7  wbl wblb vss  vss rbl vss q7 qb7 vdd vss bitcell
Xc8  wbl wblb vss  vss rbl vss q8 qb8 vdd vss bitcell
Xc9  wbl wblb vss  vss rbl vss q9 qb9 vdd vss bitcell
Xc10 wbl wblb vss  vss rbl vss q10 qb10 vdd vss bitcell
Xc11 wbl wblb vss  vss rbl vss q11 qb11 vdd vss bitcell
Xc12 wbl wblb vss  vss rbl vss q12 qb12 vdd vss bitcell
Xc13 wbl wblb vss  vss rbl vss q13 qb13 vdd vss bitcell
Xc14 wbl wblb vss  vss rbl vss q14 qb14 vdd vss bitcell
Xc15 wbl wblb vss  vss rbl vss q15 qb15 vdd vss bitcell

* states: cell 5 starts at 0; neighbours alternate, 4 and 6 storing 1, so both sides are disturbed
.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0
.ic v(q3)=0 v(qb3)={vdd} v(q4)={vdd} v(qb4)=0 v(q5)=0 v(qb5)={vdd}
.ic v(q6)={vdd} v(qb6)=0 v(q7)=0 v(qb7)={vdd} v(q8)={vdd} v(qb8)=0
.ic v(q9)=0 v(qb9)={vdd} v(q10)={vdd} v(qb10)=0 v(q11)=0 v(qb11)={vdd}
.ic v(q12)={vdd} v(qb12)=0 v(q13)=0 v(qb13)={vdd} v(q14)={vdd} v(qb14)=0
.ic v(q15)=0 v(qb15)={vdd}

.save v(vdd) v(wbl) v(wblb) v(prew_b) v(wwl5)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.tran 5p 35n
.control
run
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
let v90 = 0.9*vsup
* write times, each counted inside its own access phase (CLK rise to the sample of the cell at
* 10, 20 and 30 ns); a write that does not complete there keeps its 1 s start value, and then no
* t_write_ns is printed
let tw1 = 1
let tw2 = 1
let tw3 = 1
meas tran ww1 when v(wwl5)=$&vhalf rise=1 from=5n to=10n
meas tran ww2 when v(wwl5)=$&vhalf rise=1 from=15n to=20n
meas tran ww3 when v(wwl5)=$&vhalf rise=1 from=25n to=30n
meas tran tw1 when v(q5)=$&vhalf rise=1 from=5n to=10n
meas tran tw2 when v(q5)=$&vhalf fall=1 from=15n to=20n
meas tran tw3 when v(q5)=$&vhalf rise=1 from=25n to=30n
let writes_timed = (tw1 lt 1) + (tw2 lt 1) + (tw3 lt 1)
let dw1 = tw1 - ww1
let dw2 = tw2 - ww2
let dw3 = tw3 - ww3
* the lower of the two lines, point by point, so one crossing says both are back
let wlo = (v(wbl) + v(wblb) - abs(v(wbl) - v(wblb)))/2
meas tran tr1 trig v(prew_b) val=$&vhalf fall=1 td=10n targ wlo val=$&v90 rise=1 td=10n
meas tran tr2 trig v(prew_b) val=$&vhalf fall=1 td=20n targ wlo val=$&v90 rise=1 td=20n
meas tran tr3 trig v(prew_b) val=$&vhalf fall=1 td=30n targ wlo val=$&v90 rise=1 td=30n
* worst of three: max(a, b) = (a + b + |a - b|)/2
let dw12 = (dw1 + dw2 + abs(dw1 - dw2))/2
let t_write_ns = (dw12 + dw3 + abs(dw12 - dw3))/2*1e9
let tr12 = (tr1 + tr2 + abs(tr1 - tr2))/2
let wbl_recover_ns = (tr12 + tr3 + abs(tr12 - tr3))/2*1e9
* cell 5 at the end of each write's access phase: 1, 0, 1
meas tran qw1 find v(q5) at=10n
meas tran qw2 find v(q5) at=20n
meas tran qw3 find v(q5) at=30n
let write_errors = abs((qw1 gt vhalf) - 1) + abs((qw2 gt vhalf) - 0) + abs((qw3 gt vhalf) - 1)
* end states against the expected ones (even cells and cell 5 store 1)
meas tran q0 find v(q0) at=34.5n
let write_errors = write_errors + abs((q0 gt vhalf) - 1)
meas tran q1 find v(q1) at=34.5n
let write_errors = write_errors + abs((q1 gt vhalf) - 0)
meas tran q2 find v(q2) at=34.5n
let write_errors = write_errors + abs((q2 gt vhalf) - 1)
meas tran q3 find v(q3) at=34.5n
let write_errors = write_errors + abs((q3 gt vhalf) - 0)
meas tran q4 find v(q4) at=34.5n
let write_errors = write_errors + abs((q4 gt vhalf) - 1)
meas tran q5 find v(q5) at=34.5n
let write_errors = write_errors + abs((q5 gt vhalf) - 1)
meas tran q6 find v(q6) at=34.5n
let write_errors = write_errors + abs((q6 gt vhalf) - 1)
meas tran q7 find v(q7) at=34.5n
let write_errors = write_errors + abs((q7 gt vhalf) - 0)
meas tran q8 find v(q8) at=34.5n
let write_errors = write_errors + abs((q8 gt vhalf) - 1)
meas tran q9 find v(q9) at=34.5n
let write_errors = write_errors + abs((q9 gt vhalf) - 0)
meas tran q10 find v(q10) at=34.5n
let write_errors = write_errors + abs((q10 gt vhalf) - 1)
meas tran q11 find v(q11) at=34.5n
let write_errors = write_errors + abs((q11 gt vhalf) - 0)
meas tran q12 find v(q12) at=34.5n
let write_errors = write_errors + abs((q12 gt vhalf) - 1)
meas tran q13 find v(q13) at=34.5n
let write_errors = write_errors + abs((q13 gt vhalf) - 0)
meas tran q14 find v(q14) at=34.5n
let write_errors = write_errors + abs((q14 gt vhalf) - 1)
meas tran q15 find v(q15) at=34.5n
let write_errors = write_errors + abs((q15 gt vhalf) - 0)
print wbl_recover_ns write_errors
if writes_timed = 3
  print t_write_ns
else
  echo write: a write did not complete in its access phase, no t_write_ns
end
.endc
.end
