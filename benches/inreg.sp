inreg: setup and hold of the macro's input registers at the CLK and D pins

* 10 ps steps and KLU with device bypass, for run time: at tt with dff registers, 10 ps steps moved
* the figures under 0.1 ps from 5 ps steps, and KLU with bypass under 0.01 ps at 20 ps steps
.option klu bypass=1

* supply
Vdd vdd 0 {vdd}

* clock: 50 ohm, 100 ps edges, into all 26 registers and ctrl as in the macro; the rise at 0.5 ns
* loads the old word, the rise at 4 ns (source at 50 % at 4.00 ns) is the edge under test
Vclk clk_s 0 pwl(0 0 0.45n 0 0.55n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd})
Rclk clk_s clk 50

* straps of the lines that the bench carries, as in cells/nailrf_wires.sp
Cw_clk clk 0 38f
Cw_wden wden 0 38f
Cw_prew_b prew_b 0 38f

* data under test: old word, new word from tn_*, old word again from to_*, 100 ps edges, 1 kohm
.param tn_ra0=2n to_ra0=20n tn_ra1=2n to_ra1=20n tn_d0=2n to_d0=20n tn_d1=2n to_d1=20n
.param tn_ra2=2n to_ra2=20n tn_ra3=2n to_ra3=20n tn_d2=2n to_d2=20n tn_d3=2n to_d3=20n
Vra0 ra0_s 0 pwl(0 0 {tn_ra0} 0 {tn_ra0+0.1n} {vdd} {to_ra0} {vdd} {to_ra0+0.1n} 0)
Rra0 ra0_s ra0 1k
Vra1 ra1_s 0 pwl(0 {vdd} {tn_ra1} {vdd} {tn_ra1+0.1n} 0 {to_ra1} 0 {to_ra1+0.1n} {vdd})
Rra1 ra1_s ra1 1k
Vd0 d0_s 0 pwl(0 0 {tn_d0} 0 {tn_d0+0.1n} {vdd} {to_d0} {vdd} {to_d0+0.1n} 0)
Rd0 d0_s d0 1k
Vd1 d1_s 0 pwl(0 {vdd} {tn_d1} {vdd} {tn_d1+0.1n} 0 {to_d1} 0 {to_d1+0.1n} {vdd})
Rd1 d1_s d1 1k
Vra2 ra2_s 0 pwl(0 0 {tn_ra2} 0 {tn_ra2+0.1n} {vdd} {to_ra2} {vdd} {to_ra2+0.1n} 0)
Rra2 ra2_s ra2 1k
Vra3 ra3_s 0 pwl(0 {vdd} {tn_ra3} {vdd} {tn_ra3+0.1n} 0 {to_ra3} 0 {to_ra3+0.1n} {vdd})
Rra3 ra3_s ra3 1k
Vd2 d2_s 0 pwl(0 0 {tn_d2} 0 {tn_d2+0.1n} {vdd} {to_d2} {vdd} {to_d2+0.1n} 0)
Rd2 d2_s d2 1k
Vd3 d3_s 0 pwl(0 {vdd} {tn_d3} {vdd} {tn_d3+0.1n} 0 {to_d3} 0 {to_d3+0.1n} {vdd})
Rd3 d3_s d3 1k

* registers under test, each edge of D on each load: setup is searched on RA0 and RA1 (D rising
* and falling) and on D0 and D1, hold on RA2, RA3, D2 and D3 in the same runs; the RA registers
* drive the read predecoder, the D registers are those of drawn din blocks with their write
* drivers
XREG_RA0 ra0 clk q_ra0 q_ra0_b vdd 0 dff
XREG_RA1 ra1 clk q_ra1 q_ra1_b vdd 0 dff
XREG_RA2 ra2 clk q_ra2 q_ra2_b vdd 0 dff
XREG_RA3 ra3 clk q_ra3 q_ra3_b vdd 0 dff
XDIN_D0 d0 clk wden prew_b wbl0 wblb0 vdd 0 din
XDIN_D1 d1 clk wden prew_b wbl1 wblb1 vdd 0 din
XDIN_D2 d2 clk wden prew_b wbl2 wblb2 vdd 0 din
XDIN_D3 d3 clk wden prew_b wbl3 wblb3 vdd 0 din

* the other six registers on CLK, inputs held low
XREG_RE 0 clk req req_b vdd 0 dff
XREG_WE 0 clk weq weq_b vdd 0 dff
XREG_WA0 0 clk waq0 waq0_b vdd 0 dff
XREG_WA1 0 clk waq1 waq1_b vdd 0 dff
XREG_WA2 0 clk waq2 waq2_b vdd 0 dff
XREG_WA3 0 clk waq3 waq3_b vdd 0 dff

* the other twelve din blocks on CLK, D held low
XDIN_D4 0 clk wden prew_b wbl4 wblb4 vdd 0 din
XDIN_D5 0 clk wden prew_b wbl5 wblb5 vdd 0 din
XDIN_D6 0 clk wden prew_b wbl6 wblb6 vdd 0 din
XDIN_D7 0 clk wden prew_b wbl7 wblb7 vdd 0 din
XDIN_D8 0 clk wden prew_b wbl8 wblb8 vdd 0 din
XDIN_D9 0 clk wden prew_b wbl9 wblb9 vdd 0 din
XDIN_D10 0 clk wden prew_b wbl10 wblb10 vdd 0 din
XDIN_D11 0 clk wden prew_b wbl11 wblb11 vdd 0 din
XDIN_D12 0 clk wden prew_b wbl12 wblb12 vdd 0 din
XDIN_D13 0 clk wden prew_b wbl13 wblb13 vdd 0 din
XDIN_D14 0 clk wden prew_b wbl14 wblb14 vdd 0 din
XDIN_D15 0 clk wden prew_b wbl15 wblb15 vdd 0 din

* phase generator on CLK, idle (RE and WE low)
XCTRL clk req weq pre pre_b se_b prex_b lat ren wen wden prew_b vdd 0 ctrl

* loads of the registers under test, as in the macro
XPRE_R q_ra0 q_ra1 q_ra2 q_ra3 rp0_0 rp0_1 rp0_2 rp0_3 rp1_0 rp1_1 rp1_2 rp1_3 vdd 0 predec
Cw_rp0_0 rp0_0 0 22f
Cw_rp0_1 rp0_1 0 22f
Cw_rp0_2 rp0_2 0 22f
Cw_rp0_3 rp0_3 0 22f
Cw_rp1_0 rp1_0 0 22f
Cw_rp1_1 rp1_1 0 22f
Cw_rp1_2 rp1_2 0 22f
Cw_rp1_3 rp1_3 0 22f

.save v(vdd) v(clk) v(ra0) v(ra1) v(d0) v(d1) v(ra2) v(ra3) v(d2) v(d3) v(q_ra0) v(q_ra1) v(xdin_d0.dq) v(xdin_d1.dq) v(q_ra2) v(q_ra3) v(xdin_d2.dq) v(xdin_d3.dq)

.control
* edge under test at the clock source; search bounds: the low end fails, the high end passes
let t_edge = 4n
let setup_lo = -0.4n
let setup_hi = 1.0n
let hold_lo = -1.0n
let hold_hi = 0.6n
let steps = 10
let errors = 0

* each register under test: D rising (1) or falling (-1), and its search (0 setup, 1 hold)
let sign_ra0 = 1
let sign_ra1 = -1
let sign_d0 = 1
let sign_d1 = -1
let sign_ra2 = 1
let sign_ra3 = -1
let sign_d2 = 1
let sign_d3 = -1
let hold_ra0 = 0
let hold_ra1 = 0
let hold_d0 = 0
let hold_d1 = 0
let hold_ra2 = 1
let hold_ra3 = 1
let hold_d2 = 1
let hold_d3 = 1

* every vector the loops keep is made here, ahead of the first run: a vector made after a run
* belongs to that run's plot and is gone once the next run starts
let vh = 0
let tck = 0
let tq = 0
let td = 0
let t = 0
let t_late = 0
let pass = 0
let show = 0
let tcq_worst = 0
let setup_worst = 0
let hold_worst = 0
let k = 0
foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
  let tcq_$r = 0
  let lo_$r = 0
  let hi_$r = 0
  let try_$r = 0
  let at_pin_$r = 0
end

* settled clock-to-Q: new word 2 ns before the edge, held
foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
  let t = t_edge - 2n - 0.05n
  alterparam tn_$r = $&t
  alterparam to_$r = 20n
end
reset
tran 10p 6.5n
* Q of each register under test: the dff's pin, the din's inner DQ
let qv_ra0 = v(q_ra0)
let qv_ra1 = v(q_ra1)
let qv_d0 = v(xdin_d0.dq)
let qv_d1 = v(xdin_d1.dq)
let qv_ra2 = v(q_ra2)
let qv_ra3 = v(q_ra3)
let qv_d2 = v(xdin_d2.dq)
let qv_d3 = v(xdin_d3.dq)
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let tck = -1
meas tran tck when v(clk)=$&vh rise=1 from=2.5n
if tck lt 0
  let errors = errors + 1
end
let tcq_worst = 0
foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
  let tq = -1
  if sign_$r gt 0
    meas tran tq when qv_$r=$&vh rise=1 from=2.5n
  else
    meas tran tq when qv_$r=$&vh fall=1 from=2.5n
  end
  if tq lt 0
    let errors = errors + 1
  end
  let tcq_$r = tq - tck
  let tcq_worst = max(tcq_worst, tcq_$r)
  let show = tcq_$r
  echo inreg: settled clock-to-Q of $r $&show s
end

* both bounds first, then a bisection by count on every register at once; a setup register
* takes the new word at try before the edge and keeps it, a hold register has it from 2 ns before
* the edge and loses it at try after the edge
let k = -2
while k lt steps
  foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
    if k = -2
      let lo_$r = setup_lo + hold_$r*(hold_lo - setup_lo)
      let hi_$r = setup_hi + hold_$r*(hold_hi - setup_hi)
      let try_$r = lo_$r
    end
    if k = -1
      let try_$r = hi_$r
    end
    if k ge 0
      let try_$r = (lo_$r + hi_$r)/2
    end
    if hold_$r
      let t = t_edge + try_$r - 0.05n
      alterparam tn_$r = 2n
      alterparam to_$r = $&t
    else
      let t = t_edge - try_$r - 0.05n
      alterparam tn_$r = $&t
      alterparam to_$r = 20n
    end
  end
  reset
  tran 10p 6.5n
  * Q of each register under test: the dff's pin, the din's inner DQ
  let qv_ra0 = v(q_ra0)
  let qv_ra1 = v(q_ra1)
  let qv_d0 = v(xdin_d0.dq)
  let qv_d1 = v(xdin_d1.dq)
  let qv_ra2 = v(q_ra2)
  let qv_ra3 = v(q_ra3)
  let qv_d2 = v(xdin_d2.dq)
  let qv_d3 = v(xdin_d3.dq)
  let tck = -1
  meas tran tck when v(clk)=$&vh rise=1 from=2.5n
  if tck lt 0
    let errors = errors + 1
  end
  foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
    let td = -1
    meas tran td when v($r)=$&vh cross=1 from=2.5n
    if td lt 0
      let errors = errors + 1
    end
    * a capture passes when Q is past vdd/2 by 1.1 times its settled clock-to-Q and still
    * holds the new word 2.4 ns after the edge
    let t_late = tck + 1.1*tcq_$r
    meas tran q_late find qv_$r at=$&t_late
    meas tran q_end find qv_$r at=6.4n
    let pass = ((q_late - vh)*sign_$r gt 0) * ((q_end - vh)*sign_$r gt 0)
    if k = -2
      if pass
        let errors = errors + 1
        echo inreg: the search of $r passes at its failing bound
      end
    end
    if k = -1
      if pass = 0
        let errors = errors + 1
        echo inreg: the search of $r fails at its passing bound
      end
    end
    if k ge 0
      if pass
        let hi_$r = try_$r
      else
        let lo_$r = try_$r
      end
    end
    * D's 50 % point before the edge (setup) or after it (hold)
    if pass
      let at_pin_$r = (tck - td)*(1 - 2*hold_$r)
    end
  end
  let k = k + 1
end

let setup_worst = -1
let hold_worst = -1
foreach r ra0 ra1 d0 d1 ra2 ra3 d2 d3
  let show = at_pin_$r
  if hold_$r
    echo inreg: hold of $r $&show s at the pins
    let hold_worst = max(hold_worst, at_pin_$r)
  else
    echo inreg: setup of $r $&show s at the pins
    let setup_worst = max(setup_worst, at_pin_$r)
  end
end

if errors = 0
  let setup_ns = setup_worst*1e9
  let hold_ns = hold_worst*1e9
  let clk_q_ns = tcq_worst*1e9
  print setup_ns hold_ns clk_q_ns
else
  echo inreg: a search or measurement failed, no figure printed
  print errors
end
.endc
.end
