model_hold: RBL's settling after the hand-over, on a read of 0 with CLK held high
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

* two columns reading row 0, which stores 0; RBL free. zero: every other cell stores 0 too, so
* their stacks' midpoints stay off RBL and its fall is u's alone; one: rows 1 to 15 store 1
Xz wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_z rvg_z pre preb seb x_z vdd 0 column
Xdz x_z prex lat q_z vdd 0 dout
Cqz q_z 0 6.7f
Xo wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_o rvg_o pre preb seb x_o vdd 0 column
Xdo x_o prex lat q_o vdd 0 dout
Cqo q_o 0 6.7f

* Q starts at 0
.ic @CELLS_ZERO@ v(xdz.qb)={vdd}
.ic @CELLS_ONE@ v(xdo.qb)={vdd}
.save v(rbl_z) v(rbl_o)

* RBL as RWL's edge ends; means over 4 ns once u has joined RBL and 100 ns after the edge, where
* the mean smooths the integration's ripple
.control
tran 20p 104n
meas tran v_start find v(rbl_z) at=2.1n
meas tran v_one_start find v(rbl_o) at=2.1n
meas tran v_hold avg v(rbl_z) from=10n to=14n
meas tran v_zero_end avg v(rbl_z) from=100n to=104n
meas tran v_one_end avg v(rbl_o) from=100n to=104n
print v_start v_one_start v_hold v_zero_end v_one_end
.endc
.end
