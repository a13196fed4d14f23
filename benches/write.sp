* write: one wdrv writing 1, then 0, then 1 into cell 5 of a column's write bitline pair.
* Driven: PREW_B, WDEN and WWL5 from PWL sources through 300 ohm with 100 ps edges in the order of
* architecture section 2 (PREW_B at CLK rise; WDEN and WWL together at step 4, 0.6 ns, so the
* line starts falling only as WWL rises, the harder case than WWL after the decoder; at CLK fall
* WWL, then WDEN 150 ps later, then PREW_B); D as a flip-flop launched at CLK rise gives it
* (0.3 ns, 100 ps, 1 kohm). Cycles: precharge 0-5 ns; access 5-10, 15-20 and 25-30 ns, each
* followed by a precharge phase.
* Loaded: 16 bitcells on WBL/WBLB (RWL low, RBL held at VDD, RVG at VSS; neighbours' states from
* .ic), plus the column's 40 um of WBL and WBLB wire at 0.2 fF/um (8 fF each).
* Prints: t_write_ns (WWL5 50% to Q5 50%, worst of the three writes), write_errors (cells whose Q
* is wrong at 34.5 ns: cell 5 must hold 1, the others their .ic state), wbl_recover_ns (PREW_B
* falling 50% to both lines above 90% of VDD, worst of the three precharge phases).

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

* data: 0 before the first write, then 1, 0, 1, each 0.3 ns after CLK rise, through 1 kohm
Vd d_s 0 PWL(0 0 5.3n 0 5.4n {vdd} 15.3n {vdd} 15.4n 0 25.3n 0 25.4n {vdd})
Rd d_s d 1k

Xdrv wbl wblb d wden prew_b vdd vss wdrv

* column wire loads of WBL and WBLB (owned by column in the macro)
Cwbl  wbl  vss 8f
Cwblb wblb vss 8f

Xc0  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc1  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc2  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc3  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc4  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc5  wbl wblb wwl5 vss rbl vss vdd vss bitcell
Xc6  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc7  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc8  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc9  wbl wblb vss  vss rbl vss vdd vss bitcell
Xc10 wbl wblb vss  vss rbl vss vdd vss bitcell
Xc11 wbl wblb vss  vss rbl vss vdd vss bitcell
Xc12 wbl wblb vss  vss rbl vss vdd vss bitcell
Xc13 wbl wblb vss  vss rbl vss vdd vss bitcell
Xc14 wbl wblb vss  vss rbl vss vdd vss bitcell
Xc15 wbl wblb vss  vss rbl vss vdd vss bitcell

* states: cell 5 starts at 0; neighbours alternate, 4 and 6 storing 1, so both sides are disturbed
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

.save v(vdd) v(wbl) v(wblb) v(prew_b) v(wwl5)
.save v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q)
.save v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)

.tran 5p 35n
.control
run
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
let v90 = 0.9*vsup
* write times, each counted inside its own access phase
meas tran tw1 trig v(wwl5) val=$&vhalf rise=1 td=5n  targ v(xc5.q) val=$&vhalf rise=1 td=5n
meas tran tw2 trig v(wwl5) val=$&vhalf rise=1 td=15n targ v(xc5.q) val=$&vhalf fall=1 td=15n
meas tran tw3 trig v(wwl5) val=$&vhalf rise=1 td=25n targ v(xc5.q) val=$&vhalf rise=1 td=25n
* the lower of the two lines, point by point, so one crossing says both are back
let wlo = (v(wbl) + v(wblb) - abs(v(wbl) - v(wblb)))/2
meas tran tr1 trig v(prew_b) val=$&vhalf fall=1 td=10n targ wlo val=$&v90 rise=1 td=10n
meas tran tr2 trig v(prew_b) val=$&vhalf fall=1 td=20n targ wlo val=$&v90 rise=1 td=20n
meas tran tr3 trig v(prew_b) val=$&vhalf fall=1 td=30n targ wlo val=$&v90 rise=1 td=30n
* worst of three: max(a, b) = (a + b + |a - b|)/2
let tw12 = (tw1 + tw2 + abs(tw1 - tw2))/2
let t_write_ns = (tw12 + tw3 + abs(tw12 - tw3))/2*1e9
let tr12 = (tr1 + tr2 + abs(tr1 - tr2))/2
let wbl_recover_ns = (tr12 + tr3 + abs(tr12 - tr3))/2*1e9
* end states against the expected ones (even cells and cell 5 store 1)
let write_errors = 0
meas tran q0 find v(xc0.q) at=34.5n
let write_errors = write_errors + abs((q0 gt vhalf) - 1)
meas tran q1 find v(xc1.q) at=34.5n
let write_errors = write_errors + abs((q1 gt vhalf) - 0)
meas tran q2 find v(xc2.q) at=34.5n
let write_errors = write_errors + abs((q2 gt vhalf) - 1)
meas tran q3 find v(xc3.q) at=34.5n
let write_errors = write_errors + abs((q3 gt vhalf) - 0)
meas tran q4 find v(xc4.q) at=34.5n
let write_errors = write_errors + abs((q4 gt vhalf) - 1)
meas tran q5 find v(xc5.q) at=34.5n
let write_errors = write_errors + abs((q5 gt vhalf) - 1)
meas tran q6 find v(xc6.q) at=34.5n
let write_errors = write_errors + abs((q6 gt vhalf) - 1)
meas tran q7 find v(xc7.q) at=34.5n
let write_errors = write_errors + abs((q7 gt vhalf) - 0)
meas tran q8 find v(xc8.q) at=34.5n
let write_errors = write_errors + abs((q8 gt vhalf) - 1)
meas tran q9 find v(xc9.q) at=34.5n
let write_errors = write_errors + abs((q9 gt vhalf) - 0)
meas tran q10 find v(xc10.q) at=34.5n
let write_errors = write_errors + abs((q10 gt vhalf) - 1)
meas tran q11 find v(xc11.q) at=34.5n
let write_errors = write_errors + abs((q11 gt vhalf) - 0)
meas tran q12 find v(xc12.q) at=34.5n
let write_errors = write_errors + abs((q12 gt vhalf) - 1)
meas tran q13 find v(xc13.q) at=34.5n
let write_errors = write_errors + abs((q13 gt vhalf) - 0)
meas tran q14 find v(xc14.q) at=34.5n
let write_errors = write_errors + abs((q14 gt vhalf) - 1)
meas tran q15 find v(xc15.q) at=34.5n
let write_errors = write_errors + abs((q15 gt vhalf) - 0)
print t_write_ns wbl_recover_ns write_errors
.endc
.end
