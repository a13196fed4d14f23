margin: bitline noise margin of one column, precharge level above the trip
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* clock through 50 ohm, 100 ps edges: rises at 1 ns, falls at 6 ns, rises at 11 ns and stays high
Vclk clk_s 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd})
Rclk clk_s clk 50

* phases from ctrl, a read in every cycle; each line loaded by the 15 other columns and douts
* (model bench at tt: PRE 2.33, PRE_B 4.32, SE_B 6.97, PREX_B 1.10, LAT 3.11 fF a column) and its
* 4 fF strap, REN by 16 row drivers and its strap, the write lines as the phases bench loads them
Vreq req 0 {vdd}
Vweq weq 0 0
Xctrl clk req weq pre preb seb prex lat ren wen wden prewb vdd 0 ctrl
Cl_pre pre 0 39f
Cl_preb preb 0 69f
Cl_seb seb 0 109f
Cl_prex prex 0 20.5f
Cl_lat lat 0 51f
Cl_ren ren 0 71f
Cl_wen wen 0 71f
Cl_wden wden 0 96f
Cl_prewb prewb 0 64f

* discharging read of row 0 (stores 1) in the first cycle, then row 1 (stores 0) held open
* through the ramp: each word line follows REN through 300 ohm, without a row driver's delay
Brwl0 rwl0_s 0 v = time < 8n ? v(ren) : 0
Brwl1 rwl1_s 0 v = time < 8n ? 0 : v(ren)
Rrwl0 rwl0_s rwl0 300
Rrwl1 rwl1_s rwl1 300

* column and output stage, Q loaded by a flip-flop input
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f

* slow ramp: 1.2 uA sink on RBL and u (about 100 fF), about 12 mV/ns for 61 ns; it starts once
* RWL1 has been high 20 ns (at 50% 0.9 to 1.3 ns after CLK at the margin points), so the settled
* level is read before it
Iramp rbl 0 pwl(0 0 34n 0 34.1n 1.2u)

* current probes: copies of MN6's and MN12's lower devices and of MN8, each driven by E sources
* from the sense's own nodes through a 0 V ammeter, so the currents read the same on the
* schematic and on the extracted column, whose devices are renumbered
E6d d6_s 0 x1.xsense.n6m 0 1
Vi6 d6_s d6 0
XMN6_probe d6 vdd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
E12d d12_s 0 x1.xsense.t12 0 1
E12g g12 0 x1.xsense.g10 0 1
Vi12 d12_s d12 0
XMN12_probe d12 g12 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
E8d d8_s 0 x1.xsense.y 0 1
E8g g8 0 rbl 0 1
Vi8 d8_s d8 0
XMN8_probe d8 g8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* row 1 stores 0, all others 1
.ic v(x1.q0)={vdd} v(x1.qb0)=0 v(x1.q1)=0 v(x1.qb1)={vdd} v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)={vdd} v(x1.qb15)=0 v(x2.qb)={vdd}
.csparam vh={vdd/2}
.save v(rbl) v(rwl1) v(preb) v(x1.xsense.y) i(vi6) i(vi12) i(vi8)
.control
tran 10p 95n

* RBL at the end of precharge (PRE_B's rise at CLK rise), at RWL 50%, and its lowest from the
* end of precharge until the hand-over has settled (RWL 50% + 20 ns)
meas tran tend when v(preb)=$&vh rise=2
meas tran vpre find v(rbl) at=$&tend
meas tran twl when v(rwl1)=$&vh rise=1 from=$&tend
let tsettled = twl + 20n
meas tran vstart find v(rbl) at=$&twl
meas tran vsettled min v(rbl) from=$&tend to=$&tsettled

* trip level: y through VDD/2 on the ramp, none before it
meas tran vtrip find v(rbl) when v(x1.xsense.y)=$&vh cross=1 from=$&tend
meas tran ttrip when v(x1.xsense.y)=$&vh cross=1 from=$&tend

* divider current as CLK rises; the trip sink's and the keeper's at the trip
meas tran idiv find i(vi6) at=10.95n
meas tran itrip12 find i(vi12) at=$&ttrip
meas tran itrip8 find i(vi8) at=$&ttrip

* figures only when every level was found
let nfound = 0
let nfound = nfound + 1 + 0*tend + 0*vpre
let nfound = nfound + 1 + 0*vstart
let nfound = nfound + 1 + 0*vsettled
let nfound = nfound + 1 + 0*vtrip
let nfound = nfound + 1 + 0*ttrip
let nfound = nfound + 1 + 0*idiv + 0*itrip12 + 0*itrip8
if nfound = 6
  let margin_mv = (vsettled - vtrip)*1e3
  let v_pre_v = vpre
  let v_start_v = vstart
  let v_settled_v = vsettled
  let v_trip_v = vtrip
  let t_trip_ns = ttrip*1e9
  let i_div_ua = idiv*1e6
  let i_mn12_trip_ua = itrip12*1e6
  let i_mn8_trip_ua = itrip8*1e6
  let i_trip_ua = (itrip12 + itrip8)*1e6
  print margin_mv v_pre_v v_start_v v_settled_v v_trip_v t_trip_ns
  print i_div_ua i_trip_ua i_mn12_trip_ua i_mn8_trip_ua
else
  echo margin: no figure printed as a level or the trip was not found
end
.endc
.end
