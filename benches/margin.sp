margin: bitline noise margin of one column, precharge level above the trip
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* phases through 300 ohm, 200 ps steps; CLK rises at 1 and 11 ns, falls at 6 ns
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0)
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd})
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0)
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd})
Vlat lat_s 0 pwl(0 0 1.9n 0 2.0n {vdd} 6.5n {vdd} 6.6n 0 11.9n 0 12.0n {vdd})
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rlat lat_s lat 300

* discharging read of row 0 (stores 1), then row 1 (stores 0) held open through the ramp
Vrwl0 rwl0_s 0 pwl(0 0 2.0n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)
Vrwl1 rwl1_s 0 pwl(0 0 12.0n 0 12.1n {vdd})
Rrwl0 rwl0_s rwl0 300
Rrwl1 rwl1_s rwl1 300

* column and output stage, Q loaded by a flip-flop input
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rbl rvg pre preb seb x vdd 0 column
X2 x prex lat q vdd 0 dout
Cq q 0 6.7f

* slow ramp: 1.2 uA sink on RBL and u (about 100 fF), about 12 mV/ns for 62 ns; it starts once
* RWL1 has been high 20 ns, so the settled level is read before it
Iramp rbl 0 pwl(0 0 32.5n 0 32.6n 1.2u)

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
.save v(rbl) v(rwl1) v(x1.xsense.y) i(vi6) i(vi12) i(vi8)
.control
tran 10p 95n

* RBL at the end of precharge, at RWL 50%, and its lowest from the end of precharge until the
* hand-over has settled (RWL 50% + 20 ns)
meas tran vpre find v(rbl) at=11.29n
meas tran twl when v(rwl1)=$&vh rise=1 from=11n
let tsettled = twl + 20n
meas tran vstart find v(rbl) at=$&twl
meas tran vsettled min v(rbl) from=11.29n to=$&tsettled

* trip level: y through VDD/2 on the ramp, none before it
meas tran vtrip find v(rbl) when v(x1.xsense.y)=$&vh cross=1 from=11.3n
meas tran ttrip when v(x1.xsense.y)=$&vh cross=1 from=11.3n

* divider current at the end of precharge; the trip sink's and the keeper's at the trip
meas tran idiv find i(vi6) at=11.29n
meas tran itrip12 find i(vi12) at=$&ttrip
meas tran itrip8 find i(vi8) at=$&ttrip

* figures only when every level was found
let nfound = 0
let nfound = nfound + 1 + 0*vpre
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
