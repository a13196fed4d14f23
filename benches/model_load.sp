model_load: charge that one column and its dout take on each phase line at CLK rise
* fields between @ signs are filled in by benches/model.py
@INCLUDES@

* supply
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* the CLK-rise edges one at a time, 100 ps each and 2 ns apart, one ammeter a line
Vpre pre_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vpreb preb_s 0 pwl(0 0 4n 0 4.1n {vdd})
Vseb seb_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
Vprex prex_s 0 pwl(0 0 8n 0 8.1n {vdd})
Vlat lat_s 0 pwl(0 0 10n 0 10.1n {vdd})
Vm_pre pre_s pre 0
Vm_preb preb_s preb 0
Vm_seb seb_s seb 0
Vm_prex prex_s prex 0
Vm_lat lat_s lat 0

* idle column in precharge, then in evaluation with no word line
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f

* rows 0 to 14 store 1, row 15 stores 0; Q starts at 0
.ic @CELLS@ v(x2.qb)={vdd}
.save i(vm_pre) i(vm_preb) i(vm_seb) i(vm_prex) i(vm_lat)

* charge over each edge and the 1.5 ns after it, as the line's driver delivers it
.control
tran 5p 12n
meas tran q_pre integ i(vm_pre) from=1.9n to=3.6n
meas tran q_preb integ i(vm_preb) from=3.9n to=5.6n
meas tran q_seb integ i(vm_seb) from=5.9n to=7.6n
meas tran q_prex integ i(vm_prex) from=7.9n to=9.6n
meas tran q_lat integ i(vm_lat) from=9.9n to=11.6n
print q_pre q_preb q_seb q_prex q_lat
.endc
.end
