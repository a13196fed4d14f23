column_read: reads of 0 and 1 through one column alone
Vdd vdd 0 {vdd}
Vwoff wwloff 0 0
Vroff rwloff 0 0

* write bitlines held precharged
Rwbl wbl vdd 1k
Rwblb wblb vdd 1k

* phases through 300 ohm, 100 ps edges, 200 ps steps: PRE/PRE_B, SE_B, PREX_B, RWL
Vpre pre_s 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.7n 0 6.8n {vdd} 11.3n {vdd} 11.4n 0 16.7n 0 16.8n {vdd} 21.3n {vdd} 21.4n 0 26.7n 0 26.8n {vdd} 31.3n {vdd} 31.4n 0 36.7n 0 36.8n {vdd})
Vpreb preb_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 6.7n {vdd} 6.8n 0 11.3n 0 11.4n {vdd} 16.7n {vdd} 16.8n 0 21.3n 0 21.4n {vdd} 26.7n {vdd} 26.8n 0 31.3n 0 31.4n {vdd} 36.7n {vdd} 36.8n 0)
Vseb seb_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.7n 0 6.8n {vdd} 11.5n {vdd} 11.6n 0 16.7n 0 16.8n {vdd} 21.5n {vdd} 21.6n 0 26.7n 0 26.8n {vdd} 31.5n {vdd} 31.6n 0 36.7n 0 36.8n {vdd})
Vprex prex_s 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0 11.7n 0 11.8n {vdd} 16.7n {vdd} 16.8n 0 21.7n 0 21.8n {vdd} 26.7n {vdd} 26.8n 0 31.7n 0 31.8n {vdd} 36.7n {vdd} 36.8n 0)
Vrwl1 rwl1_s 0 pwl(0 0 2n 0 2.1n {vdd} 6.3n {vdd} 6.4n 0)
Vrwl0 rwl0_s 0 pwl(0 0 12n 0 12.1n {vdd} 16.3n {vdd} 16.4n 0)
Vrwl15 rwl15_s 0 pwl(0 0 22n 0 22.1n {vdd} 26.3n {vdd} 26.4n 0)
Vrwl14 rwl14_s 0 pwl(0 0 32n 0 32.1n {vdd} 36.3n {vdd} 36.4n 0)
Rpre pre_s pre 300
Rpreb preb_s preb 300
Rseb seb_s seb 300
Rprex prex_s prex 300
Rrwl1 rwl1_s rwl1 300
Rrwl0 rwl0_s rwl0 300
Rrwl15 rwl15_s rwl15 300
Rrwl14 rwl14_s rwl14 300

* column under test
X1 wbl wblb wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff wwloff rwl0 rwl1 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwl14 rwl15 rbl rvg pre preb seb x vdd 0 column

* X loaded as by dout: precharge, inverter, keeper, the Q driver's data devices, 2 fF of wire
XMP_xpre x  prex vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_xinv xb x    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_xinv xb x    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_keep x  xb   vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_qdrv q  x    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_qdrv q  x    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cq q 0 6.7f
Cw_x x 0 2f

* rows 1 and 15 store 0, all others 1
.ic v(x1.q0)={vdd} v(x1.qb0)=0 v(x1.q1)=0 v(x1.qb1)={vdd} v(x1.q2)={vdd} v(x1.qb2)=0 v(x1.q3)={vdd} v(x1.qb3)=0 v(x1.q4)={vdd} v(x1.qb4)=0 v(x1.q5)={vdd} v(x1.qb5)=0 v(x1.q6)={vdd} v(x1.qb6)=0 v(x1.q7)={vdd} v(x1.qb7)=0 v(x1.q8)={vdd} v(x1.qb8)=0 v(x1.q9)={vdd} v(x1.qb9)=0 v(x1.q10)={vdd} v(x1.qb10)=0 v(x1.q11)={vdd} v(x1.qb11)=0 v(x1.q12)={vdd} v(x1.qb12)=0 v(x1.q13)={vdd} v(x1.qb13)=0 v(x1.q14)={vdd} v(x1.qb14)=0 v(x1.q15)=0 v(x1.qb15)={vdd}
.csparam vh={vdd/2}
.save v(x)
* rows 1, 0, 15, 14 read (0, 1, 0, 1), the other cells storing 1; read_errors: X wrong at
* the end of an access phase
.control
tran 10p 40n

* X at the end of each access phase: high, low, high, low
meas tran xa find v(x) at=6.2n
meas tran xb find v(x) at=16.2n
meas tran xc find v(x) at=26.2n
meas tran xd find v(x) at=36.2n
let read_errors = (xa lt $&vh) + (xb gt $&vh) + (xc lt $&vh) + (xd gt $&vh)
print read_errors
.endc
.end
