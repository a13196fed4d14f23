dout_read: X 50% falling to Q 50% rising, one drawn dout, X pulled down as the sense's MN9 pulls it
Vdd vdd 0 {vdd}

* access phase from 1 ns: X's precharge off, then the latch open, 100 ps edges
Vprex prex_b 0 pwl(0 0 1n 0 1.1n {vdd})
Vlat lat 0 pwl(0 0 1.3n 0 1.4n {vdd})

* stand-in of the sense's output stage: MN9's device, its gate y through the 20, 50 and 80%
* points of the extracted column's y at ss_hot (column_read, the read of 0 on row 0: 0.66 ns
* from 20 to 80%); y stays low until 5 ns, a read of 1
Vy y 0 pwl(0 0 5n 0 5.236n {sy20} 5.591n {sy50} 5.899n {sy80} 6.105n {vdd})
XMN9_standin x y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X's lane from the sense down to dout
Cx_lane x 0 6f

* dout under test, Q loaded by a flip-flop's D pin and 5 fF
Xdout x prex_b lat q vdd 0 dout
Cq q 0 6.7f

* Q low at the start, as the latch held it
.param sy20={0.2*vdd} sy50={0.5*vdd} sy80={0.8*vdd}
.ic v(q)=0
.save v(vdd) v(x) v(q)

.control
tran 5p 8n

* read of 1 before y rises: X high and Q low at 4.9 ns; then the read of 0: X falls, Q rises.
* The delay is printed only when the read of 1 was right and both crossings were found (a
* crossing that is not found keeps its 1 s start value)
meas tran vsup find v(vdd) at=1n
let vhalf = 0.5*vsup
let tx = 1
let tq = 1
meas tran x_one find v(x) at=4.9n
meas tran q_one find v(q) at=4.9n
meas tran tx when v(x)=$&vhalf fall=1 from=4.9n
meas tran tq when v(q)=$&vhalf rise=1 from=4.9n
let one_errors = (x_one lt vhalf) + (q_one gt vhalf)
let switched = (tx lt 1) + (tq lt 1)
if (one_errors = 0) & (switched = 2)
  let t_x_q_ns = (tq - tx)*1e9
  print t_x_q_ns
else
  echo dout_read: no t_x_q_ns as the read of 1 was wrong or X or Q did not switch
end
.endc
.end
