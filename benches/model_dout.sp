model_dout: dout's delay from X at 50% to Q at 50%, X pulled down as the sense pulls it
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply
Vdd vdd 0 {vdd}

* clock through 50 ohm, 100 ps edges; CLK rises at 1 and 11 ns, falls at 6 and 16 ns
Vclk clk_s 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_s clk 50

* registered inputs as model_sense.sp drives them: a read in both cycles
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

* phases from ctrl: the column lines loaded by 16 columns, PREX_B and LAT by the 15 douts not in
* this deck (model_load.sp), the write lines as the phases bench loads them
Xctrl clk req weq pre preb seb prex lat ren wen wden prewb vdd 0 ctrl
Cl_pre pre 0 @C_PRE16@
Cl_preb preb 0 @C_PREB16@
Cl_seb seb 0 @C_SEB16@
Cl_prex prex 0 @C_PREX15@
Cl_lat lat 0 @C_LAT15@
Cl_wden wden 0 96f
Cl_prewb prewb 0 64f

* read predecoder with its P-line straps and row drivers on REN, as in the macro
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
Xrow0 rp0_0 rp1_0 ren 0 0 0 rwl0 wwl0 vdd 0 rowdrv
Xrow1 rp0_1 rp1_0 ren 0 0 0 rwl1 wwl1 vdd 0 rowdrv
Xrow2 rp0_2 rp1_0 ren 0 0 0 rwl2 wwl2 vdd 0 rowdrv
Xrow3 rp0_3 rp1_0 ren 0 0 0 rwl3 wwl3 vdd 0 rowdrv
Xrow4 rp0_0 rp1_1 ren 0 0 0 rwl4 wwl4 vdd 0 rowdrv
Xrow5 rp0_1 rp1_1 ren 0 0 0 rwl5 wwl5 vdd 0 rowdrv
Xrow6 rp0_2 rp1_1 ren 0 0 0 rwl6 wwl6 vdd 0 rowdrv
Xrow7 rp0_3 rp1_1 ren 0 0 0 rwl7 wwl7 vdd 0 rowdrv
Xrow8 rp0_0 rp1_2 ren 0 0 0 rwl8 wwl8 vdd 0 rowdrv
Xrow9 rp0_1 rp1_2 ren 0 0 0 rwl9 wwl9 vdd 0 rowdrv
Xrow10 rp0_2 rp1_2 ren 0 0 0 rwl10 wwl10 vdd 0 rowdrv
Xrow11 rp0_3 rp1_2 ren 0 0 0 rwl11 wwl11 vdd 0 rowdrv
Xrow12 rp0_0 rp1_3 ren 0 0 0 rwl12 wwl12 vdd 0 rowdrv
Xrow13 rp0_1 rp1_3 ren 0 0 0 rwl13 wwl13 vdd 0 rowdrv
Xrow14 rp0_2 rp1_3 ren 0 0 0 rwl14 wwl14 vdd 0 rowdrv
Xrow15 rp0_3 rp1_3 ren 0 0 0 rwl15 wwl15 vdd 0 rowdrv

* stand-in of the sense's output stage: MN9's device, its gate following y's rise in
* model_sense.sp (its 20, 50 and 80% points); low in the first cycle, a read of 0
Vy y 0 pwl(0 0 @Y_EDGE@)
XMN9_standin x y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* X's wire in the column, from its netlist
Cx_wire x 0 @C_X_WIRE@

* dout, Q loaded by a flip-flop's D pin and 5 fF
Xdout x prex lat q vdd 0 dout
Cq q 0 6.7f

.csparam vh={vdd/2}
.save v(x) v(q) v(lat) v(prex)

.control
tran 5p 16.5n

* first cycle reads 0; second cycle: PREX_B and LAT at 50%, X and Q at 50%
meas tran q_first find v(q) at=6.2n
meas tran t_prex when v(prex)=$&vh rise=1 from=11n
meas tran t_lat when v(lat)=$&vh rise=1 from=11n
meas tran t_x when v(x)=$&vh fall=1 from=11n
meas tran t_q when v(q)=$&vh rise=1 from=11n
print q_first t_prex t_lat t_x t_q
.endc
.end
