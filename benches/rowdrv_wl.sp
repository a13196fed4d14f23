rowdrv_wl: RSELB to far-end RWL, one row driver on 16 columns
Vdd vdd 0 {vdd}
Voff off 0 0

* sense phases of one read: precharge, then the access phase from 1.3 ns to 6.7 ns
Vpre pre 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd})
Vpreb preb 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0)
Vseb seb 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd})

* row selected: P lines high, REN from ctrl through 300 ohm with 100 ps edges; write side idle
Ven ren_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.2n {vdd} 6.3n 0)
Rren ren_s ren 300
Xdut vdd vdd ren off off off rwl0 wwl vdd 0 rowdrv

* RWL along the 16 columns: met1 0.23 um wide over 5 um a column, 2.7 ohm a step
R1 rwl0 rwl1 2.7
R2 rwl1 rwl2 2.7
R3 rwl2 rwl3 2.7
R4 rwl3 rwl4 2.7
R5 rwl4 rwl5 2.7
R6 rwl5 rwl6 2.7
R7 rwl6 rwl7 2.7
R8 rwl7 rwl8 2.7
R9 rwl8 rwl9 2.7
R10 rwl9 rwl10 2.7
R11 rwl10 rwl11 2.7
R12 rwl11 rwl12 2.7
R13 rwl12 rwl13 2.7
R14 rwl13 rwl14 2.7
R15 rwl14 rwl15 2.7

* 16 extracted columns, row 15 on the line under test, write bitlines held high; X of every
* column on one node, held up through 10 kohm (X takes no part in the wordline's load)
Rx x vdd 10k
X0 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl0 rbl0 rvg0 pre preb seb x vdd 0 column
X1 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl1 rbl1 rvg1 pre preb seb x vdd 0 column
X2 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl2 rbl2 rvg2 pre preb seb x vdd 0 column
X3 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl3 rbl3 rvg3 pre preb seb x vdd 0 column
X4 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl4 rbl4 rvg4 pre preb seb x vdd 0 column
X5 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl5 rbl5 rvg5 pre preb seb x vdd 0 column
X6 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl6 rbl6 rvg6 pre preb seb x vdd 0 column
X7 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl7 rbl7 rvg7 pre preb seb x vdd 0 column
X8 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl8 rbl8 rvg8 pre preb seb x vdd 0 column
X9 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl9 rbl9 rvg9 pre preb seb x vdd 0 column
X10 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl10 rbl10 rvg10 pre preb seb x vdd 0 column
X11 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl11 rbl11 rvg11 pre preb seb x vdd 0 column
X12 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl12 rbl12 rvg12 pre preb seb x vdd 0 column
X13 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl13 rbl13 rvg13 pre preb seb x vdd 0 column
X14 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl14 rbl14 rvg14 pre preb seb x vdd 0 column
X15 vdd vdd off off off off off off off off off off off off off off off wwl off off off off off off off off off off off off off off off rwl15 rbl15 rvg15 pre preb seb x vdd 0 column

* every cell of row 15 stores 1, so each read stack conducts while RWL is high
.ic v(x0.q15)={vdd} v(x0.qb15)=0 v(x1.q15)={vdd} v(x1.qb15)=0 v(x2.q15)={vdd} v(x2.qb15)=0 v(x3.q15)={vdd} v(x3.qb15)=0 v(x4.q15)={vdd} v(x4.qb15)=0 v(x5.q15)={vdd} v(x5.qb15)=0 v(x6.q15)={vdd} v(x6.qb15)=0 v(x7.q15)={vdd} v(x7.qb15)=0 v(x8.q15)={vdd} v(x8.qb15)=0 v(x9.q15)={vdd} v(x9.qb15)=0 v(x10.q15)={vdd} v(x10.qb15)=0 v(x11.q15)={vdd} v(x11.qb15)=0 v(x12.q15)={vdd} v(x12.qb15)=0 v(x13.q15)={vdd} v(x13.qb15)=0 v(x14.q15)={vdd} v(x14.qb15)=0 v(x15.q15)={vdd} v(x15.qb15)=0
.save v(vdd) v(xdut.rselb) v(rwl15)

* t_selb_rwl_ns: RSELB 50% to RWL 50% at the far column, the worse of RWL's rise and fall
.control
tran 5p 9n
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let nok = 0
meas tran tsf when v(xdut.rselb)=$&vh fall=1 from=1n
meas tran twr when v(rwl15)=$&vh rise=1 from=1n
meas tran tsr when v(xdut.rselb)=$&vh rise=1 from=1n
meas tran twf when v(rwl15)=$&vh fall=1 from=1n
let nok = nok + 1 + 0*tsf + 0*twr
let nok = nok + 1 + 0*tsr + 0*twf
if nok = 2
  let t_selb_rwl_rise_ns = (twr - tsf)*1e9
  let t_selb_rwl_fall_ns = (twf - tsr)*1e9
  let t_selb_rwl_ns = max(t_selb_rwl_rise_ns, t_selb_rwl_fall_ns)
  print t_selb_rwl_rise_ns t_selb_rwl_fall_ns t_selb_rwl_ns
else
  echo rowdrv_wl: an edge of RSELB or of the far-end RWL is missing, no figure printed
end
.endc
.end
