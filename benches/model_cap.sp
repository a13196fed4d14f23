model_cap: capacitance of RBL, RVG and one RWL pin of a column, by charge
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply; precharge off
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vprexb prexb 0 0
Vlat lat 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* RBL from V_PRE to V_TRIP in about the read's time, y held reset
Vsb_bl seb_bl 0 {vdd}
Vrbl rbl_s 0 pwl(0 @V_PRE@ 1n @V_PRE@ @T_RAMP_END@ @V_TRIP@)
Vm_bl rbl_s rbl_bl 0
Xbl wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_bl rvg_bl pre preb seb_bl x_bl vdd 0 column
Xdbl x_bl prexb lat q_bl vdd 0 dout

* RVG from 0 V to the shared level, released: RBL at 0 V so y is high and MN10 off
Vsb_vg seb_vg 0 0
Vrbl_vg rbl_vg 0 0
Vrvg rvg_s 0 pwl(0 0 1n 0 2n @V_VG@)
Vm_vg rvg_s rvg_vg 0
Xvg wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_vg rvg_vg pre preb seb_vg x_vg vdd 0 column
Xdvg x_vg prexb lat q_vg vdd 0 dout

* RWL0 from 0 V to VDD, RBL held at V_PRE
Vsb_wl seb_wl 0 {vdd}
Vrbl_wl rbl_wl 0 @V_PRE@
Vrwl rwl_s 0 pwl(0 0 1n 0 1.1n {vdd})
Vm_wl rwl_s rwl_wl 0
Xwl wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl_wl rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl_wl rvg_wl pre preb seb_wl x_wl vdd 0 column
Xdwl x_wl prexb lat q_wl vdd 0 dout

* rows 0 to 14 store 1, row 15 stores 0
.ic @CELLS_BL@
.ic @CELLS_VG@
.ic @CELLS_WL@
.save i(vm_bl) i(vm_vg) i(vm_wl)

.control
tran 2p @T_STOP@
meas tran q_bl integ i(vm_bl) from=1n to=@T_RAMP_END@
meas tran q_vg integ i(vm_vg) from=1n to=2.5n
meas tran q_wl integ i(vm_wl) from=1n to=2n
print q_bl q_vg q_wl
.endc
.end
