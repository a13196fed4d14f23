phases_load: charge that one column, its dout and its wdrv take on each phase-line edge
* fields between @ signs are filled in by benches/phases.py
@INCLUDES@

* supply
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0
Vd d 0 0

* every edge of a cycle one at a time, 100 ps each and 2 ns apart, in the order ctrl makes them:
* CLK rise at 2 to 14 ns, CLK fall at 16 to 28 ns; one ammeter a line
Vpre pre_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})
Vpreb preb_s 0 pwl(0 0 4n 0 4.1n {vdd} 28n {vdd} 28.1n 0)
Vprewb prewb_s 0 pwl(0 0 6n 0 6.1n {vdd} 24n {vdd} 24.1n 0)
Vseb seb_s 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 20n 0 20.1n {vdd})
Vprex prex_s 0 pwl(0 0 10n 0 10.1n {vdd} 26n {vdd} 26.1n 0)
Vlat lat_s 0 pwl(0 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)
Vwden wden_s 0 pwl(0 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0)
Vm_pre pre_s pre 0
Vm_preb preb_s preb 0
Vm_prewb prewb_s prewb 0
Vm_seb seb_s seb 0
Vm_prex prex_s prex 0
Vm_lat lat_s lat 0
Vm_wden wden_s wden 0

* idle column in precharge, then in evaluation with no word line; its write driver writes 0
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f
X3 wbl wblb d wden prewb vdd 0 wdrv

* rows 0 to 14 store 1, row 15 stores 0; Q starts at 0
.ic @CELLS@ v(x2.qb)={vdd}
.save i(vm_pre) i(vm_preb) i(vm_prewb) i(vm_seb) i(vm_prex) i(vm_lat) i(vm_wden)

* charge over each edge and the 1.5 ns after it, as the line's driver delivers it
.control
tran 5p 30n
meas tran q_pre_fall integ i(vm_pre) from=1.9n to=3.6n
meas tran q_pre_b_rise integ i(vm_preb) from=3.9n to=5.6n
meas tran q_prew_b_rise integ i(vm_prewb) from=5.9n to=7.6n
meas tran q_se_b_fall integ i(vm_seb) from=7.9n to=9.6n
meas tran q_prex_b_rise integ i(vm_prex) from=9.9n to=11.6n
meas tran q_lat_rise integ i(vm_lat) from=11.9n to=13.6n
meas tran q_wden_rise integ i(vm_wden) from=13.9n to=15.6n
meas tran q_wden_fall integ i(vm_wden) from=15.9n to=17.6n
meas tran q_lat_fall integ i(vm_lat) from=17.9n to=19.6n
meas tran q_se_b_rise integ i(vm_seb) from=19.9n to=21.6n
meas tran q_pre_rise integ i(vm_pre) from=21.9n to=23.6n
meas tran q_prew_b_fall integ i(vm_prewb) from=23.9n to=25.6n
meas tran q_prex_b_fall integ i(vm_prex) from=25.9n to=27.6n
meas tran q_pre_b_fall integ i(vm_preb) from=27.9n to=29.6n
.endc
.end
