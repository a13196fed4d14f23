predec_line: address to P line, one predecoder driving its lines up the row strip
Vdd vdd 0 {vdd}
Voff off 0 0

* A0 rises at 2 ns and falls at 6 ns through 300 ohm with 100 ps edges; A1 to A3 low, so P0_0
* falls and P0_1 rises, then back
Va0 a0_s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Ra0 a0_s a0 300
Xdut a0 off off off p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 vdd 0 predec

* each line: its strap up the row strip (22 fF, lumped), then the four row drivers that the
* macro hangs on it (row r takes P0_(r mod 4) and P1_(r div 4)), REN and the write side low
Cw0_0 p0_0 0 22f
Cw0_1 p0_1 0 22f
Cw0_2 p0_2 0 22f
Cw0_3 p0_3 0 22f
Cw1_0 p1_0 0 22f
Cw1_1 p1_1 0 22f
Cw1_2 p1_2 0 22f
Cw1_3 p1_3 0 22f
XROW0 p0_0 p1_0 off off off off rwl0 wwl0 vdd 0 rowdrv
XROW1 p0_1 p1_0 off off off off rwl1 wwl1 vdd 0 rowdrv
XROW2 p0_2 p1_0 off off off off rwl2 wwl2 vdd 0 rowdrv
XROW3 p0_3 p1_0 off off off off rwl3 wwl3 vdd 0 rowdrv
XROW4 p0_0 p1_1 off off off off rwl4 wwl4 vdd 0 rowdrv
XROW5 p0_1 p1_1 off off off off rwl5 wwl5 vdd 0 rowdrv
XROW6 p0_2 p1_1 off off off off rwl6 wwl6 vdd 0 rowdrv
XROW7 p0_3 p1_1 off off off off rwl7 wwl7 vdd 0 rowdrv
XROW8 p0_0 p1_2 off off off off rwl8 wwl8 vdd 0 rowdrv
XROW9 p0_1 p1_2 off off off off rwl9 wwl9 vdd 0 rowdrv
XROW10 p0_2 p1_2 off off off off rwl10 wwl10 vdd 0 rowdrv
XROW11 p0_3 p1_2 off off off off rwl11 wwl11 vdd 0 rowdrv
XROW12 p0_0 p1_3 off off off off rwl12 wwl12 vdd 0 rowdrv
XROW13 p0_1 p1_3 off off off off rwl13 wwl13 vdd 0 rowdrv
XROW14 p0_2 p1_3 off off off off rwl14 wwl14 vdd 0 rowdrv
XROW15 p0_3 p1_3 off off off off rwl15 wwl15 vdd 0 rowdrv
.save v(vdd) v(a0) v(p0_0) v(p0_1)

* t_addr_p_ns: A0 50% to P line 50%, the worst of P0_1 and P0_0 on both A0 edges; the worst
* rising and the worst falling line apart
.control
tran 5p 10n
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let nok = 0
meas tran tar when v(a0)=$&vh rise=1 from=1n
meas tran taf when v(a0)=$&vh fall=1 from=1n
meas tran t1r when v(p0_1)=$&vh rise=1 from=1n
meas tran t0f when v(p0_0)=$&vh fall=1 from=1n
meas tran t0r when v(p0_0)=$&vh rise=1 from=$&taf
meas tran t1f when v(p0_1)=$&vh fall=1 from=$&taf
let nok = nok + 1 + 0*tar + 0*t1r + 0*t0f
let nok = nok + 1 + 0*taf + 0*t0r + 0*t1f
if nok = 2
  let t_addr_p_rise_ns = max(t1r - tar, t0r - taf)*1e9
  let t_addr_p_fall_ns = max(t0f - tar, t1f - taf)*1e9
  let t_addr_p_ns = max(t_addr_p_rise_ns, t_addr_p_fall_ns)
  print t_addr_p_rise_ns t_addr_p_fall_ns t_addr_p_ns
else
  echo predec_line: an edge of A0 or of a P line is missing, no figure printed
end
.endc
.end
