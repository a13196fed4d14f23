model_sense: sense delay, release level and word-line edge of a column read
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* phases through 300 ohm, 200 ps steps; CLK rises at 1 and 11 ns, falls at 6 and 16 ns
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0 16.7n 0 16.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0)
Vlat lat_s 0 pwl(0 0 1.9n 0 2.0n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12.0n {vdd} 16.5n {vdd} 16.6n 0)
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300

* row selects: row 15 (stores 0) read in the first cycle, row 0 (stores 1) in the second
Vsel15 sel15_s 0 pwl(0 {vdd} 2.0n {vdd} 2.1n 0 6.3n 0 6.4n {vdd})
Vsel0 sel0_s 0 pwl(0 {vdd} 12.0n {vdd} 12.1n 0 16.3n 0 16.4n {vdd})
Rsel15 sel15_s selb15 300
Rsel0 sel0_s selb0 300

* word-line drivers, each loaded by two columns and 14 more columns' RWL pins
Xwl15 selb15 rwl15 vdd 0 wldrv
Xwl0 selb0 rwl0 vdd 0 wldrv
Cwl15 rwl15 0 @C_RWL14@
Cwl0 rwl0 0 @C_RWL14@

* column read: RBL free, X into dout, Q loaded by a flip-flop input
Xrd wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwl15 rbl rvg pre preb seb x vdd 0 column
Xdrd x prex lat q vdd 0 dout
Cq q 0 6.7f

* the same column with RBL held at the middle of the discharge, and a reference with no word
* line: the difference of their currents is the cell current's edge
Vrbl rbl_s 0 @V_MID@
Vm_wl rbl_s rbl_w 0
Vm_ref rbl_s rbl_r 0
Xwl wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwl15 rbl_w rvg_w pre preb seb x_w vdd 0 column
Xdwl x_w prex lat q_w vdd 0 dout
Xref wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_r rvg_r pre preb seb x_r vdd 0 column
Xdref x_r prex lat q_r vdd 0 dout

* rows 0 to 14 store 1, row 15 stores 0; Q starts at 0
.ic @CELLS_RD@ v(xdrd.m)=0
.ic @CELLS_WL@
.ic @CELLS_REF@
.csparam vh={vdd/2}
.save v(rwl0) v(rbl) v(q) v(xrd.xsense.g10) i(vm_wl) i(vm_ref)

.control
tran 5p 16.5n

* second cycle: RWL0 at 50%, RBL through V_TRIP, Q at 50%, RVG released
meas tran t_rwl when v(rwl0)=$&vh rise=1 from=11n
meas tran t_trip when v(rbl)=@V_TRIP@ fall=1 from=11n
meas tran t_q when v(q)=$&vh rise=1 from=11n
meas tran t_rel when v(xrd.xsense.g10)=$&vh fall=1 from=11n
meas tran v_rel find v(rbl) at=$&t_rel
meas tran q_first find v(q) at=6.2n

* cell current's equivalent step: its charge from 11.5 to 14 ns against its current at 14 ns
let i_cell = i(vm_wl) - i(vm_ref)
meas tran i_end find i_cell at=14n
meas tran q_cell integ i_cell from=11.5n to=14n
print t_rwl t_trip t_q t_rel v_rel q_first i_end q_cell
.endc
.end
