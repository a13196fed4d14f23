phases: phase order, gating, address path and wordlines at CLK rise and fall
* fields between @ signs are filled in by benches/phases.py

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock: 50 ohm, 100 ps edges, first rise at 10 ns after a precharge phase from power-up
Vclk clk_s 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
Rclk clk_s clk 50

* registered inputs, captured at each CLK rise of the cycle plan (benches/phases.py)
@STIMULUS@

* 26 input registers on the one clock
Xreg_re re clk req req_b vdd vss dff
Xreg_we we clk weq weq_b vdd vss dff
Xreg_ra0 ra0 clk raq0 raq0_b vdd vss dff
Xreg_ra1 ra1 clk raq1 raq1_b vdd vss dff
Xreg_ra2 ra2 clk raq2 raq2_b vdd vss dff
Xreg_ra3 ra3 clk raq3 raq3_b vdd vss dff
Xreg_wa0 wa0 clk waq0 waq0_b vdd vss dff
Xreg_wa1 wa1 clk waq1 waq1_b vdd vss dff
Xreg_wa2 wa2 clk waq2 waq2_b vdd vss dff
Xreg_wa3 wa3 clk waq3 waq3_b vdd vss dff
Xreg_d0 d0 clk dq0 dq0_b vdd vss dff
Xreg_d1 d1 clk dq1 dq1_b vdd vss dff
Xreg_d2 d2 clk dq2 dq2_b vdd vss dff
Xreg_d3 d3 clk dq3 dq3_b vdd vss dff
Xreg_d4 d4 clk dq4 dq4_b vdd vss dff
Xreg_d5 d5 clk dq5 dq5_b vdd vss dff
Xreg_d6 d6 clk dq6 dq6_b vdd vss dff
Xreg_d7 d7 clk dq7 dq7_b vdd vss dff
Xreg_d8 d8 clk dq8 dq8_b vdd vss dff
Xreg_d9 d9 clk dq9 dq9_b vdd vss dff
Xreg_d10 d10 clk dq10 dq10_b vdd vss dff
Xreg_d11 d11 clk dq11 dq11_b vdd vss dff
Xreg_d12 d12 clk dq12 dq12_b vdd vss dff
Xreg_d13 d13 clk dq13 dq13_b vdd vss dff
Xreg_d14 d14 clk dq14 dq14_b vdd vss dff
Xreg_d15 d15 clk dq15 dq15_b vdd vss dff
* data Q: a wdrv D input each (inverter 0.84/0.42 and one 1.5 um gate, about 4 fF)
Cdq0 dq0 vss 4f
Cdq1 dq1 vss 4f
Cdq2 dq2 vss 4f
Cdq3 dq3 vss 4f
Cdq4 dq4 vss 4f
Cdq5 dq5 vss 4f
Cdq6 dq6 vss 4f
Cdq7 dq7 vss 4f
Cdq8 dq8 vss 4f
Cdq9 dq9 vss 4f
Cdq10 dq10 vss 4f
Cdq11 dq11 vss 4f
Cdq12 dq12 vss 4f
Cdq13 dq13 vss 4f
Cdq14 dq14 vss 4f
Cdq15 dq15 vss 4f

* phase generator, each line loaded by 16 columns with their douts and write drivers: the
* charge that phases_load.sp measures on signoff's column at this corner, over VDD
Xctrl clk req weq pre pre_b se_b prex_b lat ren wen wden prew_b vdd vss ctrl
@LOADS@

* predecoders and row drivers
Xpre_r raq0 raq1 raq2 raq3 rp0_0 rp0_1 rp0_2 rp0_3 rp1_0 rp1_1 rp1_2 rp1_3 vdd vss predec
Xpre_w waq0 waq1 waq2 waq3 wp0_0 wp0_1 wp0_2 wp0_3 wp1_0 wp1_1 wp1_2 wp1_3 vdd vss predec
Xrow0 rp0_0 rp1_0 ren wp0_0 wp1_0 wen rwl0 wwl0 vdd vss rowdrv
Xrow1 rp0_1 rp1_0 ren wp0_1 wp1_0 wen rwl1 wwl1 vdd vss rowdrv
Xrow2 rp0_2 rp1_0 ren wp0_2 wp1_0 wen rwl2 wwl2 vdd vss rowdrv
Xrow3 rp0_3 rp1_0 ren wp0_3 wp1_0 wen rwl3 wwl3 vdd vss rowdrv
Xrow4 rp0_0 rp1_1 ren wp0_0 wp1_1 wen rwl4 wwl4 vdd vss rowdrv
Xrow5 rp0_1 rp1_1 ren wp0_1 wp1_1 wen rwl5 wwl5 vdd vss rowdrv
Xrow6 rp0_2 rp1_1 ren wp0_2 wp1_1 wen rwl6 wwl6 vdd vss rowdrv
Xrow7 rp0_3 rp1_1 ren wp0_3 wp1_1 wen rwl7 wwl7 vdd vss rowdrv
Xrow8 rp0_0 rp1_2 ren wp0_0 wp1_2 wen rwl8 wwl8 vdd vss rowdrv
Xrow9 rp0_1 rp1_2 ren wp0_1 wp1_2 wen rwl9 wwl9 vdd vss rowdrv
Xrow10 rp0_2 rp1_2 ren wp0_2 wp1_2 wen rwl10 wwl10 vdd vss rowdrv
Xrow11 rp0_3 rp1_2 ren wp0_3 wp1_2 wen rwl11 wwl11 vdd vss rowdrv
Xrow12 rp0_0 rp1_3 ren wp0_0 wp1_3 wen rwl12 wwl12 vdd vss rowdrv
Xrow13 rp0_1 rp1_3 ren wp0_1 wp1_3 wen rwl13 wwl13 vdd vss rowdrv
Xrow14 rp0_2 rp1_3 ren wp0_2 wp1_3 wen rwl14 wwl14 vdd vss rowdrv
Xrow15 rp0_3 rp1_3 ren wp0_3 wp1_3 wen rwl15 wwl15 vdd vss rowdrv

* straps between the blocks, as the macro's benches place them (X and RBL are not here)
Xwires clk wden prew_b ren wen pre pre_b se_b prex_b lat rp0_0 rp0_1 rp0_2 rp0_3 rp1_0 rp1_1 rp1_2 rp1_3 wp0_0 wp0_1 wp0_2 wp0_3 wp1_0 wp1_1 wp1_2 wp1_3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss nailrf_wires

* estimated wordline: four sections of 14 ohm and a quarter of the line's capacitance; FAR is
* the end opposite the driver
.subckt wl_line WL FAR VSS ctot=37f
R1 WL n1 14
C1 n1 VSS {ctot/4}
R2 n1 n2 14
C2 n2 VSS {ctot/4}
R3 n2 n3 14
C3 n3 VSS {ctot/4}
R4 n3 FAR 14
C4 FAR VSS {ctot/4}
.ends wl_line
Xrl0 rwl0 rwlf0 vss wl_line ctot=37f
Xrl1 rwl1 rwlf1 vss wl_line ctot=37f
Xrl2 rwl2 rwlf2 vss wl_line ctot=37f
Xrl3 rwl3 rwlf3 vss wl_line ctot=37f
Xrl4 rwl4 rwlf4 vss wl_line ctot=37f
Xrl5 rwl5 rwlf5 vss wl_line ctot=37f
Xrl6 rwl6 rwlf6 vss wl_line ctot=37f
Xrl7 rwl7 rwlf7 vss wl_line ctot=37f
Xrl8 rwl8 rwlf8 vss wl_line ctot=37f
Xrl9 rwl9 rwlf9 vss wl_line ctot=37f
Xrl10 rwl10 rwlf10 vss wl_line ctot=37f
Xrl11 rwl11 rwlf11 vss wl_line ctot=37f
Xrl12 rwl12 rwlf12 vss wl_line ctot=37f
Xrl13 rwl13 rwlf13 vss wl_line ctot=37f
Xrl14 rwl14 rwlf14 vss wl_line ctot=37f
Xrl15 rwl15 rwlf15 vss wl_line ctot=37f
Xwl0 wwl0 wwlf0 vss wl_line ctot=45f
Xwl1 wwl1 wwlf1 vss wl_line ctot=45f
Xwl2 wwl2 wwlf2 vss wl_line ctot=45f
Xwl3 wwl3 wwlf3 vss wl_line ctot=45f
Xwl4 wwl4 wwlf4 vss wl_line ctot=45f
Xwl5 wwl5 wwlf5 vss wl_line ctot=45f
Xwl6 wwl6 wwlf6 vss wl_line ctot=45f
Xwl7 wwl7 wwlf7 vss wl_line ctot=45f
Xwl8 wwl8 wwlf8 vss wl_line ctot=45f
Xwl9 wwl9 wwlf9 vss wl_line ctot=45f
Xwl10 wwl10 wwlf10 vss wl_line ctot=45f
Xwl11 wwl11 wwlf11 vss wl_line ctot=45f
Xwl12 wwl12 wwlf12 vss wl_line ctot=45f
Xwl13 wwl13 wwlf13 vss wl_line ctot=45f
Xwl14 wwl14 wwlf14 vss wl_line ctot=45f
Xwl15 wwl15 wwlf15 vss wl_line ctot=45f

* waves of the measured nodes, for benches/phases.py
.save @SAVE@

.tran 10p @TSTOP@

.control
run
set wr_singlescale
wrdata @WAVES@ @SAVE@
.endc
.end
