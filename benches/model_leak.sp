model_leak: current out of RBL held at its hold level, by cell and word line
* fields between @ signs are filled in by benches/model.py
@INCLUDES@
@TEMP@

* supply
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* phases through 300 ohm as the hold bench drives them: CLK rises at 1 ns and stays high
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd})
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd})
Vlat lat_s 0 pwl(0 0 1.9n 0 2.0n {vdd})
Vrwl rwl_s 0 pwl(0 0 2.0n 0 2.1n {vdd})
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300
Rrwl rwl_s rwl0 300

* RBL held at the hold level, one ammeter a column
Vrbl rbl_s 0 @V_HOLD@
Vm_idle rbl_s rbl_idle 0
Vm_sel rbl_s rbl_sel 0
Vm_one rbl_s rbl_one 0

* idle: every cell stores 0, no word line; the sense and divider as in evaluation
Xidle wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_idle rvg_idle pre preb seb x_idle vdd 0 column
Xdidle x_idle prex lat q_idle vdd 0 dout
* sel: row 0 (stores 0) read, its stack half on; the others store 0
Xsel wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_sel rvg_sel pre preb seb x_sel vdd 0 column
Xdsel x_sel prex lat q_sel vdd 0 dout
* one: row 0 (stores 0) read; rows 1 to 15 store 1
Xone wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_one rvg_one pre preb seb x_one vdd 0 column
Xdone x_one prex lat q_one vdd 0 dout

.ic @CELLS_IDLE@ v(xdidle.qb)={vdd}
.ic @CELLS_SEL@ v(xdsel.qb)={vdd}
.ic @CELLS_ONE@ v(xdone.qb)={vdd}
.save i(vm_idle) i(vm_sel) i(vm_one)

* mean currents over the 100 ns after the hand-over settles (charge, so the integration's
* ripple cancels)
.control
tran 100p 112n
meas tran q_idle integ i(vm_idle) from=12n to=112n
meas tran q_sel integ i(vm_sel) from=12n to=112n
meas tran q_one integ i(vm_one) from=12n to=112n
print q_idle q_sel q_one
.endc
.end
