model_sense: sense delay, y's edge, release level and word-line edge of a column read
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* clock through 50 ohm, 100 ps edges; CLK rises at 1 and 11 ns, falls at 6 and 16 ns
Vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_s clk 50

* registered inputs: read in both cycles, row 15 then row 0, launched 0.3 ns after a rise
Vre re_s 0 {vdd}
Rre re_s re 1k
Vwe we_s 0 0
Rwe we_s we 1k
Vra ra_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)
Rra ra_s ra 1k
Xreg_re re clk req req_b vdd 0 dff
Xreg_we we clk weq weq_b vdd 0 dff
Xreg_ra0 ra clk raq0 raq0_b vdd 0 dff
Xreg_ra1 ra clk raq1 raq1_b vdd 0 dff
Xreg_ra2 ra clk raq2 raq2_b vdd 0 dff
Xreg_ra3 ra clk raq3 raq3_b vdd 0 dff

* phases from ctrl, each line loaded by the 13 columns and douts not in this deck (model_load.sp)
* and the write lines as the phases bench loads them
Xctrl clk req weq pre preb seb prex lat ren wen wden prewb vdd 0 ctrl
Cl_pre pre 0 @C_PRE13@
Cl_preb preb 0 @C_PREB13@
Cl_seb seb 0 @C_SEB13@
Cl_prex prex 0 @C_PREX13@
Cl_lat lat 0 @C_LAT13@
Cl_wden wden 0 96f
Cl_prewb prewb 0 64f

* read predecoder with its P-line straps, and row drivers; rows 1 to 14 each loaded by 16 columns' RWL pins
* REN's strap from ctrl to the row strip
Cw_ren ren 0 11f
Xpre raq0 raq1 raq2 raq3 rp0_0 rp0_1 rp0_2 rp0_3 rp1_0 rp1_1 rp1_2 rp1_3 vdd 0 predec
Cw_rp0_0 rp0_0 0 22f
Cw_rp0_1 rp0_1 0 22f
Cw_rp0_2 rp0_2 0 22f
Cw_rp0_3 rp0_3 0 22f
Cw_rp1_0 rp1_0 0 22f
Cw_rp1_1 rp1_1 0 22f
Cw_rp1_2 rp1_2 0 22f
Cw_rp1_3 rp1_3 0 22f
Xrow1 rp0_1 rp1_0 ren 0 0 0 rwl1 wwl1 vdd 0 rowdrv
Cwl1 rwl1 0 @C_RWL16@
Xrow2 rp0_2 rp1_0 ren 0 0 0 rwl2 wwl2 vdd 0 rowdrv
Cwl2 rwl2 0 @C_RWL16@
Xrow3 rp0_3 rp1_0 ren 0 0 0 rwl3 wwl3 vdd 0 rowdrv
Cwl3 rwl3 0 @C_RWL16@
Xrow4 rp0_0 rp1_1 ren 0 0 0 rwl4 wwl4 vdd 0 rowdrv
Cwl4 rwl4 0 @C_RWL16@
Xrow5 rp0_1 rp1_1 ren 0 0 0 rwl5 wwl5 vdd 0 rowdrv
Cwl5 rwl5 0 @C_RWL16@
Xrow6 rp0_2 rp1_1 ren 0 0 0 rwl6 wwl6 vdd 0 rowdrv
Cwl6 rwl6 0 @C_RWL16@
Xrow7 rp0_3 rp1_1 ren 0 0 0 rwl7 wwl7 vdd 0 rowdrv
Cwl7 rwl7 0 @C_RWL16@
Xrow8 rp0_0 rp1_2 ren 0 0 0 rwl8 wwl8 vdd 0 rowdrv
Cwl8 rwl8 0 @C_RWL16@
Xrow9 rp0_1 rp1_2 ren 0 0 0 rwl9 wwl9 vdd 0 rowdrv
Cwl9 rwl9 0 @C_RWL16@
Xrow10 rp0_2 rp1_2 ren 0 0 0 rwl10 wwl10 vdd 0 rowdrv
Cwl10 rwl10 0 @C_RWL16@
Xrow11 rp0_3 rp1_2 ren 0 0 0 rwl11 wwl11 vdd 0 rowdrv
Cwl11 rwl11 0 @C_RWL16@
Xrow12 rp0_0 rp1_3 ren 0 0 0 rwl12 wwl12 vdd 0 rowdrv
Cwl12 rwl12 0 @C_RWL16@
Xrow13 rp0_1 rp1_3 ren 0 0 0 rwl13 wwl13 vdd 0 rowdrv
Cwl13 rwl13 0 @C_RWL16@
Xrow14 rp0_2 rp1_3 ren 0 0 0 rwl14 wwl14 vdd 0 rowdrv
Cwl14 rwl14 0 @C_RWL16@

* rows 0 and 15, each loaded by two columns here and 14 more columns' RWL pins
Xrow15 rp0_3 rp1_3 ren 0 0 0 rwl15 wwl15 vdd 0 rowdrv
Xrow0 rp0_0 rp1_0 ren 0 0 0 rwl0 wwl0 vdd 0 rowdrv
Cwl15 rwl15 0 @C_RWL14@
Cwl0 rwl0 0 @C_RWL14@

* column read: RBL free, X loaded by its dout, Q by a flip-flop input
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
.ic @CELLS_RD@ v(xdrd.qb)={vdd}
.ic @CELLS_WL@
.ic @CELLS_REF@
.csparam vh={vdd/2}
.csparam vlo={0.2*vdd}
.csparam vhi={0.8*vdd}
.save v(rwl0) v(rbl) v(x) v(q) v(xrd.xsense.y) v(xrd.xsense.g10) i(vm_wl) i(vm_ref)

.control
tran 5p 16.5n

* second cycle: RWL0 at 50%, RBL through V_TRIP, X and Q at 50%, RVG released
meas tran t_rwl when v(rwl0)=$&vh rise=1 from=11n
meas tran t_trip when v(rbl)=@V_TRIP@ fall=1 from=11n
meas tran t_x when v(x)=$&vh fall=1 from=11n
meas tran t_q when v(q)=$&vh rise=1 from=11n
meas tran t_rel when v(xrd.xsense.g10)=$&vh fall=1 from=11n
meas tran v_rel find v(rbl) at=$&t_rel
meas tran q_first find v(q) at=6.2n

* y's rise at 20, 50 and 80%, for dout's stand-in driver; the last 20% rise before 50%, since
* n1's charge can lift y by 0.3 V as SE_B falls
meas tran t_y50 when v(xrd.xsense.y)=$&vh rise=1 from=11n
meas tran t_y20 when v(xrd.xsense.y)=$&vlo rise=last from=11n to=$&t_y50
meas tran t_y80 when v(xrd.xsense.y)=$&vhi rise=1 from=$&t_y50

* cell current's equivalent step: its charge from 11.5 to 14 ns against its current at 14 ns
let i_cell = i(vm_wl) - i(vm_ref)
meas tran i_end find i_cell at=14n
meas tran q_cell integ i_cell from=11.5n to=14n
print t_rwl t_trip t_x t_q t_rel v_rel q_first t_y20 t_y50 t_y80 i_end q_cell
.endc
.end
