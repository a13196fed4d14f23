model_cell: read current and leakage of a column's cells against the RBL level
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply; precharge off and y held reset, so RVG stays clamped
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
Vron rwlon 0 {vdd}
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vseb seb 0 {vdd}
Vprexb prexb 0 0
Vlat lat 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* RBL held at V_PRE for 2 ns, then swept slowly down to V_TRIP, one ammeter a column
Vrbl rbls 0 pwl(0 @V_PRE@ 2n @V_PRE@ 22n @V_TRIP@)
Vm_on rbls rbl_on 0
Vm_off rbls rbl_off 0

* column on: row 0 (stores 1) read; column off: every word line low
Xon wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwlon rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_on rvg_on pre preb seb x_on vdd 0 column
Xdon x_on prexb lat q_on vdd 0 dout
Xoff wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_off rvg_off pre preb seb x_off vdd 0 column
Xdoff x_off prexb lat q_off vdd 0 dout

* rows 0 to 14 store 1, row 15 stores 0, as on the read bench's stored-1 background
.ic @CELLS_ON@
.ic @CELLS_OFF@
.save v(rbls) i(vm_on) i(vm_off)

* a slow transient and not a DC sweep: the sweep jumped to another state of the column at one
* level at ff_cold; both columns carry the same 1 uA of charging current, which cancels
.control
tran 20p 22n
wrdata @OUT@ v(rbls) i(vm_on) i(vm_off)
.endc
.end
