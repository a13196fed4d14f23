read: access and swing on discharging reads, near and far rows (typed out by benches/gen_benches.py)
* cells start from .ic, every other node from 0 V (uic); KLU and device bypass gave the
* read bench's figures within 0.3 % of the plain solver
.option klu bypass=1
.include $ROOT/cells/nailrf.sp

* supply
Vdd VDD 0 {vdd}

* clock and registered inputs, first CLK rise after 10 ns of precharge from power-up
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 4.900n 10.000n)
RCLK clk_src CLK 50
VRE re_src 0 pwl(0.000n {vdd})
RRE re_src RE 1k
VWE we_src 0 pwl(0.000n 0)
RWE we_src WE 1k
VRA0 ra0_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 20.150n {vdd} 20.250n 0 30.150n 0 30.250n {vdd} 50.150n {vdd} 50.250n 0)
RRA0 ra0_src RA0 1k
VRA1 ra1_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 20.150n {vdd} 20.250n 0 30.150n 0 30.250n {vdd} 50.150n {vdd} 50.250n 0)
RRA1 ra1_src RA1 1k
VRA2 ra2_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 20.150n {vdd} 20.250n 0 30.150n 0 30.250n {vdd} 50.150n {vdd} 50.250n 0)
RRA2 ra2_src RA2 1k
VRA3 ra3_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 20.150n {vdd} 20.250n 0 40.150n 0 40.250n {vdd} 50.150n {vdd} 50.250n 0)
RRA3 ra3_src RA3 1k
VWA0 wa0_src 0 pwl(0.000n 0)
RWA0 wa0_src WA0 1k
VWA1 wa1_src 0 pwl(0.000n 0)
RWA1 wa1_src WA1 1k
VWA2 wa2_src 0 pwl(0.000n 0)
RWA2 wa2_src WA2 1k
VWA3 wa3_src 0 pwl(0.000n 0)
RWA3 wa3_src WA3 1k
VD0 d0_src 0 pwl(0.000n 0)
RD0 d0_src D0 1k
VD1 d1_src 0 pwl(0.000n 0)
RD1 d1_src D1 1k
VD2 d2_src 0 pwl(0.000n 0)
RD2 d2_src D2 1k
VD3 d3_src 0 pwl(0.000n 0)
RD3 d3_src D3 1k
VD4 d4_src 0 pwl(0.000n 0)
RD4 d4_src D4 1k
VD5 d5_src 0 pwl(0.000n 0)
RD5 d5_src D5 1k
VD6 d6_src 0 pwl(0.000n 0)
RD6 d6_src D6 1k
VD7 d7_src 0 pwl(0.000n 0)
RD7 d7_src D7 1k
VD8 d8_src 0 pwl(0.000n 0)
RD8 d8_src D8 1k
VD9 d9_src 0 pwl(0.000n 0)
RD9 d9_src D9 1k
VD10 d10_src 0 pwl(0.000n 0)
RD10 d10_src D10 1k
VD11 d11_src 0 pwl(0.000n 0)
RD11 d11_src D11 1k
VD12 d12_src 0 pwl(0.000n 0)
RD12 d12_src D12 1k
VD13 d13_src 0 pwl(0.000n 0)
RD13 d13_src D13 1k
VD14 d14_src 0 pwl(0.000n 0)
RD14 d14_src D14 1k
VD15 d15_src 0 pwl(0.000n 0)
RD15 d15_src D15 1k

* macro, rows read 0 15 0 7 15 0; row 0 holds 1 on even bits, row 15
* on odd bits; the other cells store 1 in bits 0, 1, 4, 5, .. and 0 in bits 2, 3, 6, 7, ..
XDUT CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 nailrf
CQ0 Q0 0 6.7f
CQ1 Q1 0 6.7f
CQ2 Q2 0 6.7f
CQ3 Q3 0 6.7f
CQ4 Q4 0 6.7f
CQ5 Q5 0 6.7f
CQ6 Q6 0 6.7f
CQ7 Q7 0 6.7f
CQ8 Q8 0 6.7f
CQ9 Q9 0 6.7f
CQ10 Q10 0 6.7f
CQ11 Q11 0 6.7f
CQ12 Q12 0 6.7f
CQ13 Q13 0 6.7f
CQ14 Q14 0 6.7f
CQ15 Q15 0 6.7f
.ic v(xdut.xcol0.q0)={vdd} v(xdut.xcol0.qb0)=0
.ic v(xdut.xcol1.q0)=0 v(xdut.xcol1.qb0)={vdd}
.ic v(xdut.xcol2.q0)={vdd} v(xdut.xcol2.qb0)=0
.ic v(xdut.xcol3.q0)=0 v(xdut.xcol3.qb0)={vdd}
.ic v(xdut.xcol4.q0)={vdd} v(xdut.xcol4.qb0)=0
.ic v(xdut.xcol5.q0)=0 v(xdut.xcol5.qb0)={vdd}
.ic v(xdut.xcol6.q0)={vdd} v(xdut.xcol6.qb0)=0
.ic v(xdut.xcol7.q0)=0 v(xdut.xcol7.qb0)={vdd}
.ic v(xdut.xcol8.q0)={vdd} v(xdut.xcol8.qb0)=0
.ic v(xdut.xcol9.q0)=0 v(xdut.xcol9.qb0)={vdd}
.ic v(xdut.xcol10.q0)={vdd} v(xdut.xcol10.qb0)=0
.ic v(xdut.xcol11.q0)=0 v(xdut.xcol11.qb0)={vdd}
.ic v(xdut.xcol12.q0)={vdd} v(xdut.xcol12.qb0)=0
.ic v(xdut.xcol13.q0)=0 v(xdut.xcol13.qb0)={vdd}
.ic v(xdut.xcol14.q0)={vdd} v(xdut.xcol14.qb0)=0
.ic v(xdut.xcol15.q0)=0 v(xdut.xcol15.qb0)={vdd}
.ic v(xdut.xcol0.q1)={vdd} v(xdut.xcol0.qb1)=0
.ic v(xdut.xcol1.q1)={vdd} v(xdut.xcol1.qb1)=0
.ic v(xdut.xcol2.q1)=0 v(xdut.xcol2.qb1)={vdd}
.ic v(xdut.xcol3.q1)=0 v(xdut.xcol3.qb1)={vdd}
.ic v(xdut.xcol4.q1)={vdd} v(xdut.xcol4.qb1)=0
.ic v(xdut.xcol5.q1)={vdd} v(xdut.xcol5.qb1)=0
.ic v(xdut.xcol6.q1)=0 v(xdut.xcol6.qb1)={vdd}
.ic v(xdut.xcol7.q1)=0 v(xdut.xcol7.qb1)={vdd}
.ic v(xdut.xcol8.q1)={vdd} v(xdut.xcol8.qb1)=0
.ic v(xdut.xcol9.q1)={vdd} v(xdut.xcol9.qb1)=0
.ic v(xdut.xcol10.q1)=0 v(xdut.xcol10.qb1)={vdd}
.ic v(xdut.xcol11.q1)=0 v(xdut.xcol11.qb1)={vdd}
.ic v(xdut.xcol12.q1)={vdd} v(xdut.xcol12.qb1)=0
.ic v(xdut.xcol13.q1)={vdd} v(xdut.xcol13.qb1)=0
.ic v(xdut.xcol14.q1)=0 v(xdut.xcol14.qb1)={vdd}
.ic v(xdut.xcol15.q1)=0 v(xdut.xcol15.qb1)={vdd}
.ic v(xdut.xcol0.q2)={vdd} v(xdut.xcol0.qb2)=0
.ic v(xdut.xcol1.q2)={vdd} v(xdut.xcol1.qb2)=0
.ic v(xdut.xcol2.q2)=0 v(xdut.xcol2.qb2)={vdd}
.ic v(xdut.xcol3.q2)=0 v(xdut.xcol3.qb2)={vdd}
.ic v(xdut.xcol4.q2)={vdd} v(xdut.xcol4.qb2)=0
.ic v(xdut.xcol5.q2)={vdd} v(xdut.xcol5.qb2)=0
.ic v(xdut.xcol6.q2)=0 v(xdut.xcol6.qb2)={vdd}
.ic v(xdut.xcol7.q2)=0 v(xdut.xcol7.qb2)={vdd}
.ic v(xdut.xcol8.q2)={vdd} v(xdut.xcol8.qb2)=0
.ic v(xdut.xcol9.q2)={vdd} v(xdut.xcol9.qb2)=0
.ic v(xdut.xcol10.q2)=0 v(xdut.xcol10.qb2)={vdd}
.ic v(xdut.xcol11.q2)=0 v(xdut.xcol11.qb2)={vdd}
.ic v(xdut.xcol12.q2)={vdd} v(xdut.xcol12.qb2)=0
.ic v(xdut.xcol13.q2)={vdd} v(xdut.xcol13.qb2)=0
.ic v(xdut.xcol14.q2)=0 v(xdut.xcol14.qb2)={vdd}
.ic v(xdut.xcol15.q2)=0 v(xdut.xcol15.qb2)={vdd}
.ic v(xdut.xcol0.q3)={vdd} v(xdut.xcol0.qb3)=0
.ic v(xdut.xcol1.q3)={vdd} v(xdut.xcol1.qb3)=0
.ic v(xdut.xcol2.q3)=0 v(xdut.xcol2.qb3)={vdd}
.ic v(xdut.xcol3.q3)=0 v(xdut.xcol3.qb3)={vdd}
.ic v(xdut.xcol4.q3)={vdd} v(xdut.xcol4.qb3)=0
.ic v(xdut.xcol5.q3)={vdd} v(xdut.xcol5.qb3)=0
.ic v(xdut.xcol6.q3)=0 v(xdut.xcol6.qb3)={vdd}
.ic v(xdut.xcol7.q3)=0 v(xdut.xcol7.qb3)={vdd}
.ic v(xdut.xcol8.q3)={vdd} v(xdut.xcol8.qb3)=0
.ic v(xdut.xcol9.q3)={vdd} v(xdut.xcol9.qb3)=0
.ic v(xdut.xcol10.q3)=0 v(xdut.xcol10.qb3)={vdd}
.ic v(xdut.xcol11.q3)=0 v(xdut.xcol11.qb3)={vdd}
.ic v(xdut.xcol12.q3)={vdd} v(xdut.xcol12.qb3)=0
.ic v(xdut.xcol13.q3)={vdd} v(xdut.xcol13.qb3)=0
.ic v(xdut.xcol14.q3)=0 v(xdut.xcol14.qb3)={vdd}
.ic v(xdut.xcol15.q3)=0 v(xdut.xcol15.qb3)={vdd}
.ic v(xdut.xcol0.q4)={vdd} v(xdut.xcol0.qb4)=0
.ic v(xdut.xcol1.q4)={vdd} v(xdut.xcol1.qb4)=0
.ic v(xdut.xcol2.q4)=0 v(xdut.xcol2.qb4)={vdd}
.ic v(xdut.xcol3.q4)=0 v(xdut.xcol3.qb4)={vdd}
.ic v(xdut.xcol4.q4)={vdd} v(xdut.xcol4.qb4)=0
.ic v(xdut.xcol5.q4)={vdd} v(xdut.xcol5.qb4)=0
.ic v(xdut.xcol6.q4)=0 v(xdut.xcol6.qb4)={vdd}
.ic v(xdut.xcol7.q4)=0 v(xdut.xcol7.qb4)={vdd}
.ic v(xdut.xcol8.q4)={vdd} v(xdut.xcol8.qb4)=0
.ic v(xdut.xcol9.q4)={vdd} v(xdut.xcol9.qb4)=0
.ic v(xdut.xcol10.q4)=0 v(xdut.xcol10.qb4)={vdd}
.ic v(xdut.xcol11.q4)=0 v(xdut.xcol11.qb4)={vdd}
.ic v(xdut.xcol12.q4)={vdd} v(xdut.xcol12.qb4)=0
.ic v(xdut.xcol13.q4)={vdd} v(xdut.xcol13.qb4)=0
.ic v(xdut.xcol14.q4)=0 v(xdut.xcol14.qb4)={vdd}
.ic v(xdut.xcol15.q4)=0 v(xdut.xcol15.qb4)={vdd}
.ic v(xdut.xcol0.q5)={vdd} v(xdut.xcol0.qb5)=0
.ic v(xdut.xcol1.q5)={vdd} v(xdut.xcol1.qb5)=0
.ic v(xdut.xcol2.q5)=0 v(xdut.xcol2.qb5)={vdd}
.ic v(xdut.xcol3.q5)=0 v(xdut.xcol3.qb5)={vdd}
.ic v(xdut.xcol4.q5)={vdd} v(xdut.xcol4.qb5)=0
.ic v(xdut.xcol5.q5)={vdd} v(xdut.xcol5.qb5)=0
.ic v(xdut.xcol6.q5)=0 v(xdut.xcol6.qb5)={vdd}
.ic v(xdut.xcol7.q5)=0 v(xdut.xcol7.qb5)={vdd}
.ic v(xdut.xcol8.q5)={vdd} v(xdut.xcol8.qb5)=0
.ic v(xdut.xcol9.q5)={vdd} v(xdut.xcol9.qb5)=0
.ic v(xdut.xcol10.q5)=0 v(xdut.xcol10.qb5)={vdd}
.ic v(xdut.xcol11.q5)=0 v(xdut.xcol11.qb5)={vdd}
.ic v(xdut.xcol12.q5)={vdd} v(xdut.xcol12.qb5)=0
.ic v(xdut.xcol13.q5)={vdd} v(xdut.xcol13.qb5)=0
.ic v(xdut.xcol14.q5)=0 v(xdut.xcol14.qb5)={vdd}
.ic v(xdut.xcol15.q5)=0 v(xdut.xcol15.qb5)={vdd}
.ic v(xdut.xcol0.q6)={vdd} v(xdut.xcol0.qb6)=0
.ic v(xdut.xcol1.q6)={vdd} v(xdut.xcol1.qb6)=0
.ic v(xdut.xcol2.q6)=0 v(xdut.xcol2.qb6)={vdd}
.ic v(xdut.xcol3.q6)=0 v(xdut.xcol3.qb6)={vdd}
.ic v(xdut.xcol4.q6)={vdd} v(xdut.xcol4.qb6)=0
.ic v(xdut.xcol5.q6)={vdd} v(xdut.xcol5.qb6)=0
.ic v(xdut.xcol6.q6)=0 v(xdut.xcol6.qb6)={vdd}
.ic v(xdut.xcol7.q6)=0 v(xdut.xcol7.qb6)={vdd}
.ic v(xdut.xcol8.q6)={vdd} v(xdut.xcol8.qb6)=0
.ic v(xdut.xcol9.q6)={vdd} v(xdut.xcol9.qb6)=0
.ic v(xdut.xcol10.q6)=0 v(xdut.xcol10.qb6)={vdd}
.ic v(xdut.xcol11.q6)=0 v(xdut.xcol11.qb6)={vdd}
.ic v(xdut.xcol12.q6)={vdd} v(xdut.xcol12.qb6)=0
.ic v(xdut.xcol13.q6)={vdd} v(xdut.xcol13.qb6)=0
.ic v(xdut.xcol14.q6)=0 v(xdut.xcol14.qb6)={vdd}
.ic v(xdut.xcol15.q6)=0 v(xdut.xcol15.qb6)={vdd}
.ic v(xdut.xcol0.q7)={vdd} v(xdut.xcol0.qb7)=0
.ic v(xdut.xcol1.q7)={vdd} v(xdut.xcol1.qb7)=0
.ic v(xdut.xcol2.q7)=0 v(xdut.xcol2.qb7)={vdd}
.ic v(xdut.xcol3.q7)=0 v(xdut.xcol3.qb7)={vdd}
.ic v(xdut.xcol4.q7)={vdd} v(xdut.xcol4.qb7)=0
.ic v(xdut.xcol5.q7)={vdd} v(xdut.xcol5.qb7)=0
.ic v(xdut.xcol6.q7)=0 v(xdut.xcol6.qb7)={vdd}
.ic v(xdut.xcol7.q7)=0 v(xdut.xcol7.qb7)={vdd}
.ic v(xdut.xcol8.q7)={vdd} v(xdut.xcol8.qb7)=0
.ic v(xdut.xcol9.q7)={vdd} v(xdut.xcol9.qb7)=0
.ic v(xdut.xcol10.q7)=0 v(xdut.xcol10.qb7)={vdd}
.ic v(xdut.xcol11.q7)=0 v(xdut.xcol11.qb7)={vdd}
.ic v(xdut.xcol12.q7)={vdd} v(xdut.xcol12.qb7)=0
.ic v(xdut.xcol13.q7)={vdd} v(xdut.xcol13.qb7)=0
.ic v(xdut.xcol14.q7)=0 v(xdut.xcol14.qb7)={vdd}
.ic v(xdut.xcol15.q7)=0 v(xdut.xcol15.qb7)={vdd}
.ic v(xdut.xcol0.q8)={vdd} v(xdut.xcol0.qb8)=0
.ic v(xdut.xcol1.q8)={vdd} v(xdut.xcol1.qb8)=0
.ic v(xdut.xcol2.q8)=0 v(xdut.xcol2.qb8)={vdd}
.ic v(xdut.xcol3.q8)=0 v(xdut.xcol3.qb8)={vdd}
.ic v(xdut.xcol4.q8)={vdd} v(xdut.xcol4.qb8)=0
.ic v(xdut.xcol5.q8)={vdd} v(xdut.xcol5.qb8)=0
.ic v(xdut.xcol6.q8)=0 v(xdut.xcol6.qb8)={vdd}
.ic v(xdut.xcol7.q8)=0 v(xdut.xcol7.qb8)={vdd}
.ic v(xdut.xcol8.q8)={vdd} v(xdut.xcol8.qb8)=0
.ic v(xdut.xcol9.q8)={vdd} v(xdut.xcol9.qb8)=0
.ic v(xdut.xcol10.q8)=0 v(xdut.xcol10.qb8)={vdd}
.ic v(xdut.xcol11.q8)=0 v(xdut.xcol11.qb8)={vdd}
.ic v(xdut.xcol12.q8)={vdd} v(xdut.xcol12.qb8)=0
.ic v(xdut.xcol13.q8)={vdd} v(xdut.xcol13.qb8)=0
.ic v(xdut.xcol14.q8)=0 v(xdut.xcol14.qb8)={vdd}
.ic v(xdut.xcol15.q8)=0 v(xdut.xcol15.qb8)={vdd}
.ic v(xdut.xcol0.q9)={vdd} v(xdut.xcol0.qb9)=0
.ic v(xdut.xcol1.q9)={vdd} v(xdut.xcol1.qb9)=0
.ic v(xdut.xcol2.q9)=0 v(xdut.xcol2.qb9)={vdd}
.ic v(xdut.xcol3.q9)=0 v(xdut.xcol3.qb9)={vdd}
.ic v(xdut.xcol4.q9)={vdd} v(xdut.xcol4.qb9)=0
.ic v(xdut.xcol5.q9)={vdd} v(xdut.xcol5.qb9)=0
.ic v(xdut.xcol6.q9)=0 v(xdut.xcol6.qb9)={vdd}
.ic v(xdut.xcol7.q9)=0 v(xdut.xcol7.qb9)={vdd}
.ic v(xdut.xcol8.q9)={vdd} v(xdut.xcol8.qb9)=0
.ic v(xdut.xcol9.q9)={vdd} v(xdut.xcol9.qb9)=0
.ic v(xdut.xcol10.q9)=0 v(xdut.xcol10.qb9)={vdd}
.ic v(xdut.xcol11.q9)=0 v(xdut.xcol11.qb9)={vdd}
.ic v(xdut.xcol12.q9)={vdd} v(xdut.xcol12.qb9)=0
.ic v(xdut.xcol13.q9)={vdd} v(xdut.xcol13.qb9)=0
.ic v(xdut.xcol14.q9)=0 v(xdut.xcol14.qb9)={vdd}
.ic v(xdut.xcol15.q9)=0 v(xdut.xcol15.qb9)={vdd}
.ic v(xdut.xcol0.q10)={vdd} v(xdut.xcol0.qb10)=0
.ic v(xdut.xcol1.q10)={vdd} v(xdut.xcol1.qb10)=0
.ic v(xdut.xcol2.q10)=0 v(xdut.xcol2.qb10)={vdd}
.ic v(xdut.xcol3.q10)=0 v(xdut.xcol3.qb10)={vdd}
.ic v(xdut.xcol4.q10)={vdd} v(xdut.xcol4.qb10)=0
.ic v(xdut.xcol5.q10)={vdd} v(xdut.xcol5.qb10)=0
.ic v(xdut.xcol6.q10)=0 v(xdut.xcol6.qb10)={vdd}
.ic v(xdut.xcol7.q10)=0 v(xdut.xcol7.qb10)={vdd}
.ic v(xdut.xcol8.q10)={vdd} v(xdut.xcol8.qb10)=0
.ic v(xdut.xcol9.q10)={vdd} v(xdut.xcol9.qb10)=0
.ic v(xdut.xcol10.q10)=0 v(xdut.xcol10.qb10)={vdd}
.ic v(xdut.xcol11.q10)=0 v(xdut.xcol11.qb10)={vdd}
.ic v(xdut.xcol12.q10)={vdd} v(xdut.xcol12.qb10)=0
.ic v(xdut.xcol13.q10)={vdd} v(xdut.xcol13.qb10)=0
.ic v(xdut.xcol14.q10)=0 v(xdut.xcol14.qb10)={vdd}
.ic v(xdut.xcol15.q10)=0 v(xdut.xcol15.qb10)={vdd}
.ic v(xdut.xcol0.q11)={vdd} v(xdut.xcol0.qb11)=0
.ic v(xdut.xcol1.q11)={vdd} v(xdut.xcol1.qb11)=0
.ic v(xdut.xcol2.q11)=0 v(xdut.xcol2.qb11)={vdd}
.ic v(xdut.xcol3.q11)=0 v(xdut.xcol3.qb11)={vdd}
.ic v(xdut.xcol4.q11)={vdd} v(xdut.xcol4.qb11)=0
.ic v(xdut.xcol5.q11)={vdd} v(xdut.xcol5.qb11)=0
.ic v(xdut.xcol6.q11)=0 v(xdut.xcol6.qb11)={vdd}
.ic v(xdut.xcol7.q11)=0 v(xdut.xcol7.qb11)={vdd}
.ic v(xdut.xcol8.q11)={vdd} v(xdut.xcol8.qb11)=0
.ic v(xdut.xcol9.q11)={vdd} v(xdut.xcol9.qb11)=0
.ic v(xdut.xcol10.q11)=0 v(xdut.xcol10.qb11)={vdd}
.ic v(xdut.xcol11.q11)=0 v(xdut.xcol11.qb11)={vdd}
.ic v(xdut.xcol12.q11)={vdd} v(xdut.xcol12.qb11)=0
.ic v(xdut.xcol13.q11)={vdd} v(xdut.xcol13.qb11)=0
.ic v(xdut.xcol14.q11)=0 v(xdut.xcol14.qb11)={vdd}
.ic v(xdut.xcol15.q11)=0 v(xdut.xcol15.qb11)={vdd}
.ic v(xdut.xcol0.q12)={vdd} v(xdut.xcol0.qb12)=0
.ic v(xdut.xcol1.q12)={vdd} v(xdut.xcol1.qb12)=0
.ic v(xdut.xcol2.q12)=0 v(xdut.xcol2.qb12)={vdd}
.ic v(xdut.xcol3.q12)=0 v(xdut.xcol3.qb12)={vdd}
.ic v(xdut.xcol4.q12)={vdd} v(xdut.xcol4.qb12)=0
.ic v(xdut.xcol5.q12)={vdd} v(xdut.xcol5.qb12)=0
.ic v(xdut.xcol6.q12)=0 v(xdut.xcol6.qb12)={vdd}
.ic v(xdut.xcol7.q12)=0 v(xdut.xcol7.qb12)={vdd}
.ic v(xdut.xcol8.q12)={vdd} v(xdut.xcol8.qb12)=0
.ic v(xdut.xcol9.q12)={vdd} v(xdut.xcol9.qb12)=0
.ic v(xdut.xcol10.q12)=0 v(xdut.xcol10.qb12)={vdd}
.ic v(xdut.xcol11.q12)=0 v(xdut.xcol11.qb12)={vdd}
.ic v(xdut.xcol12.q12)={vdd} v(xdut.xcol12.qb12)=0
.ic v(xdut.xcol13.q12)={vdd} v(xdut.xcol13.qb12)=0
.ic v(xdut.xcol14.q12)=0 v(xdut.xcol14.qb12)={vdd}
.ic v(xdut.xcol15.q12)=0 v(xdut.xcol15.qb12)={vdd}
.ic v(xdut.xcol0.q13)={vdd} v(xdut.xcol0.qb13)=0
.ic v(xdut.xcol1.q13)={vdd} v(xdut.xcol1.qb13)=0
.ic v(xdut.xcol2.q13)=0 v(xdut.xcol2.qb13)={vdd}
.ic v(xdut.xcol3.q13)=0 v(xdut.xcol3.qb13)={vdd}
.ic v(xdut.xcol4.q13)={vdd} v(xdut.xcol4.qb13)=0
.ic v(xdut.xcol5.q13)={vdd} v(xdut.xcol5.qb13)=0
.ic v(xdut.xcol6.q13)=0 v(xdut.xcol6.qb13)={vdd}
.ic v(xdut.xcol7.q13)=0 v(xdut.xcol7.qb13)={vdd}
.ic v(xdut.xcol8.q13)={vdd} v(xdut.xcol8.qb13)=0
.ic v(xdut.xcol9.q13)={vdd} v(xdut.xcol9.qb13)=0
.ic v(xdut.xcol10.q13)=0 v(xdut.xcol10.qb13)={vdd}
.ic v(xdut.xcol11.q13)=0 v(xdut.xcol11.qb13)={vdd}
.ic v(xdut.xcol12.q13)={vdd} v(xdut.xcol12.qb13)=0
.ic v(xdut.xcol13.q13)={vdd} v(xdut.xcol13.qb13)=0
.ic v(xdut.xcol14.q13)=0 v(xdut.xcol14.qb13)={vdd}
.ic v(xdut.xcol15.q13)=0 v(xdut.xcol15.qb13)={vdd}
.ic v(xdut.xcol0.q14)={vdd} v(xdut.xcol0.qb14)=0
.ic v(xdut.xcol1.q14)={vdd} v(xdut.xcol1.qb14)=0
.ic v(xdut.xcol2.q14)=0 v(xdut.xcol2.qb14)={vdd}
.ic v(xdut.xcol3.q14)=0 v(xdut.xcol3.qb14)={vdd}
.ic v(xdut.xcol4.q14)={vdd} v(xdut.xcol4.qb14)=0
.ic v(xdut.xcol5.q14)={vdd} v(xdut.xcol5.qb14)=0
.ic v(xdut.xcol6.q14)=0 v(xdut.xcol6.qb14)={vdd}
.ic v(xdut.xcol7.q14)=0 v(xdut.xcol7.qb14)={vdd}
.ic v(xdut.xcol8.q14)={vdd} v(xdut.xcol8.qb14)=0
.ic v(xdut.xcol9.q14)={vdd} v(xdut.xcol9.qb14)=0
.ic v(xdut.xcol10.q14)=0 v(xdut.xcol10.qb14)={vdd}
.ic v(xdut.xcol11.q14)=0 v(xdut.xcol11.qb14)={vdd}
.ic v(xdut.xcol12.q14)={vdd} v(xdut.xcol12.qb14)=0
.ic v(xdut.xcol13.q14)={vdd} v(xdut.xcol13.qb14)=0
.ic v(xdut.xcol14.q14)=0 v(xdut.xcol14.qb14)={vdd}
.ic v(xdut.xcol15.q14)=0 v(xdut.xcol15.qb14)={vdd}
.ic v(xdut.xcol0.q15)=0 v(xdut.xcol0.qb15)={vdd}
.ic v(xdut.xcol1.q15)={vdd} v(xdut.xcol1.qb15)=0
.ic v(xdut.xcol2.q15)=0 v(xdut.xcol2.qb15)={vdd}
.ic v(xdut.xcol3.q15)={vdd} v(xdut.xcol3.qb15)=0
.ic v(xdut.xcol4.q15)=0 v(xdut.xcol4.qb15)={vdd}
.ic v(xdut.xcol5.q15)={vdd} v(xdut.xcol5.qb15)=0
.ic v(xdut.xcol6.q15)=0 v(xdut.xcol6.qb15)={vdd}
.ic v(xdut.xcol7.q15)={vdd} v(xdut.xcol7.qb15)=0
.ic v(xdut.xcol8.q15)=0 v(xdut.xcol8.qb15)={vdd}
.ic v(xdut.xcol9.q15)={vdd} v(xdut.xcol9.qb15)=0
.ic v(xdut.xcol10.q15)=0 v(xdut.xcol10.qb15)={vdd}
.ic v(xdut.xcol11.q15)={vdd} v(xdut.xcol11.qb15)=0
.ic v(xdut.xcol12.q15)=0 v(xdut.xcol12.qb15)={vdd}
.ic v(xdut.xcol13.q15)={vdd} v(xdut.xcol13.qb15)=0
.ic v(xdut.xcol14.q15)=0 v(xdut.xcol14.qb15)={vdd}
.ic v(xdut.xcol15.q15)={vdd} v(xdut.xcol15.qb15)=0

* t_access_ns: worst RWL 50% to Q 50% of a 1 after 0 on the stored-1 background; swing_v:
* worst RBL at RWL 50% less the lowest RBL of the access phase, every discharging read
* on both backgrounds; read_errors: Q wrong at the end of an access phase
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rbl0) v(xdut.x0) v(xdut.rbl1) v(xdut.x1) v(xdut.rbl2) v(xdut.x2) v(xdut.rbl3) v(xdut.x3) v(xdut.rbl4) v(xdut.x4) v(xdut.rbl5) v(xdut.x5) v(xdut.rbl6) v(xdut.x6) v(xdut.rbl7) v(xdut.x7) v(xdut.rbl8) v(xdut.x8) v(xdut.rbl9) v(xdut.x9) v(xdut.rbl10) v(xdut.x10) v(xdut.rbl11) v(xdut.x11) v(xdut.rbl12) v(xdut.x12) v(xdut.rbl13) v(xdut.x13) v(xdut.rbl14) v(xdut.x14) v(xdut.rbl15) v(xdut.x15) v(xdut.rwl0) v(xdut.rwl7) v(xdut.rwl15) v(clk) v(vdd)
.tran 100p 70.000n uic
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let tacc = 0
let swing = 0
let vpre = 0
let tcr = 0
let x1a0 = 0
let x1a1 = 0
let nerr = 0
let nok = 0
meas tran tc0 when v(clk)=$&vh rise=1 td=9.000n
meas tran tw0 when v(xdut.rwl0)=$&vh rise=1 td=9.000n
let tcr = max(tcr, tw0 - tc0)
meas tran tc1 when v(clk)=$&vh rise=1 td=19.000n
meas tran tw1 when v(xdut.rwl15)=$&vh rise=1 td=19.000n
let tcr = max(tcr, tw1 - tc1)
meas tran tc2 when v(clk)=$&vh rise=1 td=29.000n
meas tran tw2 when v(xdut.rwl0)=$&vh rise=1 td=29.000n
let tcr = max(tcr, tw2 - tc2)
meas tran tc3 when v(clk)=$&vh rise=1 td=39.000n
meas tran tw3 when v(xdut.rwl7)=$&vh rise=1 td=39.000n
let tcr = max(tcr, tw3 - tc3)
meas tran tc4 when v(clk)=$&vh rise=1 td=49.000n
meas tran tw4 when v(xdut.rwl15)=$&vh rise=1 td=49.000n
let tcr = max(tcr, tw4 - tc4)
meas tran tc5 when v(clk)=$&vh rise=1 td=59.000n
meas tran tw5 when v(xdut.rwl0)=$&vh rise=1 td=59.000n
let tcr = max(tcr, tw5 - tc5)
meas tran e0_0 find v(q0) at=14.950n
let nerr = nerr + abs((e0_0 gt vh) - 1)
meas tran e0_1 find v(q1) at=14.950n
let nerr = nerr + abs((e0_1 gt vh) - 0)
meas tran e0_2 find v(q2) at=14.950n
let nerr = nerr + abs((e0_2 gt vh) - 1)
meas tran e0_3 find v(q3) at=14.950n
let nerr = nerr + abs((e0_3 gt vh) - 0)
meas tran e0_4 find v(q4) at=14.950n
let nerr = nerr + abs((e0_4 gt vh) - 1)
meas tran e0_5 find v(q5) at=14.950n
let nerr = nerr + abs((e0_5 gt vh) - 0)
meas tran e0_6 find v(q6) at=14.950n
let nerr = nerr + abs((e0_6 gt vh) - 1)
meas tran e0_7 find v(q7) at=14.950n
let nerr = nerr + abs((e0_7 gt vh) - 0)
meas tran e0_8 find v(q8) at=14.950n
let nerr = nerr + abs((e0_8 gt vh) - 1)
meas tran e0_9 find v(q9) at=14.950n
let nerr = nerr + abs((e0_9 gt vh) - 0)
meas tran e0_10 find v(q10) at=14.950n
let nerr = nerr + abs((e0_10 gt vh) - 1)
meas tran e0_11 find v(q11) at=14.950n
let nerr = nerr + abs((e0_11 gt vh) - 0)
meas tran e0_12 find v(q12) at=14.950n
let nerr = nerr + abs((e0_12 gt vh) - 1)
meas tran e0_13 find v(q13) at=14.950n
let nerr = nerr + abs((e0_13 gt vh) - 0)
meas tran e0_14 find v(q14) at=14.950n
let nerr = nerr + abs((e0_14 gt vh) - 1)
meas tran e0_15 find v(q15) at=14.950n
let nerr = nerr + abs((e0_15 gt vh) - 0)
meas tran e1_0 find v(q0) at=24.950n
let nerr = nerr + abs((e1_0 gt vh) - 0)
meas tran e1_1 find v(q1) at=24.950n
let nerr = nerr + abs((e1_1 gt vh) - 1)
meas tran p1_1 find v(xdut.rbl1) at=$&tw1
meas tran m1_1 min v(xdut.rbl1) from=$&tw1 to=25.000n
let swing = max(swing, p1_1 - m1_1)
let vpre = max(vpre, p1_1)
meas tran x1_1 when v(xdut.x1)=$&vh fall=1 from=$&tw1 to=25.000n
meas tran q1_1 when v(q1)=$&vh rise=1 from=$&tw1 to=25.000n
let tacc = max(tacc, q1_1 - tw1)
let x1a0 = max(x1a0, x1_1 - tw1)
let nok = nok + 1 + 0*q1_1 + 0*x1_1 + 0*m1_1 + 0*p1_1
meas tran e1_2 find v(q2) at=24.950n
let nerr = nerr + abs((e1_2 gt vh) - 0)
meas tran e1_3 find v(q3) at=24.950n
let nerr = nerr + abs((e1_3 gt vh) - 1)
meas tran p1_3 find v(xdut.rbl3) at=$&tw1
meas tran m1_3 min v(xdut.rbl3) from=$&tw1 to=25.000n
let swing = max(swing, p1_3 - m1_3)
let vpre = max(vpre, p1_3)
meas tran x1_3 when v(xdut.x3)=$&vh fall=1 from=$&tw1 to=25.000n
let nok = nok + 1 + 0*x1_3 + 0*m1_3 + 0*p1_3
meas tran e1_4 find v(q4) at=24.950n
let nerr = nerr + abs((e1_4 gt vh) - 0)
meas tran e1_5 find v(q5) at=24.950n
let nerr = nerr + abs((e1_5 gt vh) - 1)
meas tran p1_5 find v(xdut.rbl5) at=$&tw1
meas tran m1_5 min v(xdut.rbl5) from=$&tw1 to=25.000n
let swing = max(swing, p1_5 - m1_5)
let vpre = max(vpre, p1_5)
meas tran x1_5 when v(xdut.x5)=$&vh fall=1 from=$&tw1 to=25.000n
meas tran q1_5 when v(q5)=$&vh rise=1 from=$&tw1 to=25.000n
let tacc = max(tacc, q1_5 - tw1)
let x1a0 = max(x1a0, x1_5 - tw1)
let nok = nok + 1 + 0*q1_5 + 0*x1_5 + 0*m1_5 + 0*p1_5
meas tran e1_6 find v(q6) at=24.950n
let nerr = nerr + abs((e1_6 gt vh) - 0)
meas tran e1_7 find v(q7) at=24.950n
let nerr = nerr + abs((e1_7 gt vh) - 1)
meas tran p1_7 find v(xdut.rbl7) at=$&tw1
meas tran m1_7 min v(xdut.rbl7) from=$&tw1 to=25.000n
let swing = max(swing, p1_7 - m1_7)
let vpre = max(vpre, p1_7)
meas tran x1_7 when v(xdut.x7)=$&vh fall=1 from=$&tw1 to=25.000n
let nok = nok + 1 + 0*x1_7 + 0*m1_7 + 0*p1_7
meas tran e1_8 find v(q8) at=24.950n
let nerr = nerr + abs((e1_8 gt vh) - 0)
meas tran e1_9 find v(q9) at=24.950n
let nerr = nerr + abs((e1_9 gt vh) - 1)
meas tran p1_9 find v(xdut.rbl9) at=$&tw1
meas tran m1_9 min v(xdut.rbl9) from=$&tw1 to=25.000n
let swing = max(swing, p1_9 - m1_9)
let vpre = max(vpre, p1_9)
meas tran x1_9 when v(xdut.x9)=$&vh fall=1 from=$&tw1 to=25.000n
meas tran q1_9 when v(q9)=$&vh rise=1 from=$&tw1 to=25.000n
let tacc = max(tacc, q1_9 - tw1)
let x1a0 = max(x1a0, x1_9 - tw1)
let nok = nok + 1 + 0*q1_9 + 0*x1_9 + 0*m1_9 + 0*p1_9
meas tran e1_10 find v(q10) at=24.950n
let nerr = nerr + abs((e1_10 gt vh) - 0)
meas tran e1_11 find v(q11) at=24.950n
let nerr = nerr + abs((e1_11 gt vh) - 1)
meas tran p1_11 find v(xdut.rbl11) at=$&tw1
meas tran m1_11 min v(xdut.rbl11) from=$&tw1 to=25.000n
let swing = max(swing, p1_11 - m1_11)
let vpre = max(vpre, p1_11)
meas tran x1_11 when v(xdut.x11)=$&vh fall=1 from=$&tw1 to=25.000n
let nok = nok + 1 + 0*x1_11 + 0*m1_11 + 0*p1_11
meas tran e1_12 find v(q12) at=24.950n
let nerr = nerr + abs((e1_12 gt vh) - 0)
meas tran e1_13 find v(q13) at=24.950n
let nerr = nerr + abs((e1_13 gt vh) - 1)
meas tran p1_13 find v(xdut.rbl13) at=$&tw1
meas tran m1_13 min v(xdut.rbl13) from=$&tw1 to=25.000n
let swing = max(swing, p1_13 - m1_13)
let vpre = max(vpre, p1_13)
meas tran x1_13 when v(xdut.x13)=$&vh fall=1 from=$&tw1 to=25.000n
meas tran q1_13 when v(q13)=$&vh rise=1 from=$&tw1 to=25.000n
let tacc = max(tacc, q1_13 - tw1)
let x1a0 = max(x1a0, x1_13 - tw1)
let nok = nok + 1 + 0*q1_13 + 0*x1_13 + 0*m1_13 + 0*p1_13
meas tran e1_14 find v(q14) at=24.950n
let nerr = nerr + abs((e1_14 gt vh) - 0)
meas tran e1_15 find v(q15) at=24.950n
let nerr = nerr + abs((e1_15 gt vh) - 1)
meas tran p1_15 find v(xdut.rbl15) at=$&tw1
meas tran m1_15 min v(xdut.rbl15) from=$&tw1 to=25.000n
let swing = max(swing, p1_15 - m1_15)
let vpre = max(vpre, p1_15)
meas tran x1_15 when v(xdut.x15)=$&vh fall=1 from=$&tw1 to=25.000n
let nok = nok + 1 + 0*x1_15 + 0*m1_15 + 0*p1_15
meas tran e2_0 find v(q0) at=34.950n
let nerr = nerr + abs((e2_0 gt vh) - 1)
meas tran p2_0 find v(xdut.rbl0) at=$&tw2
meas tran m2_0 min v(xdut.rbl0) from=$&tw2 to=35.000n
let swing = max(swing, p2_0 - m2_0)
let vpre = max(vpre, p2_0)
meas tran x2_0 when v(xdut.x0)=$&vh fall=1 from=$&tw2 to=35.000n
meas tran q2_0 when v(q0)=$&vh rise=1 from=$&tw2 to=35.000n
let tacc = max(tacc, q2_0 - tw2)
let x1a0 = max(x1a0, x2_0 - tw2)
let nok = nok + 1 + 0*q2_0 + 0*x2_0 + 0*m2_0 + 0*p2_0
meas tran e2_1 find v(q1) at=34.950n
let nerr = nerr + abs((e2_1 gt vh) - 0)
meas tran e2_2 find v(q2) at=34.950n
let nerr = nerr + abs((e2_2 gt vh) - 1)
meas tran p2_2 find v(xdut.rbl2) at=$&tw2
meas tran m2_2 min v(xdut.rbl2) from=$&tw2 to=35.000n
let swing = max(swing, p2_2 - m2_2)
let vpre = max(vpre, p2_2)
meas tran x2_2 when v(xdut.x2)=$&vh fall=1 from=$&tw2 to=35.000n
let nok = nok + 1 + 0*x2_2 + 0*m2_2 + 0*p2_2
meas tran e2_3 find v(q3) at=34.950n
let nerr = nerr + abs((e2_3 gt vh) - 0)
meas tran e2_4 find v(q4) at=34.950n
let nerr = nerr + abs((e2_4 gt vh) - 1)
meas tran p2_4 find v(xdut.rbl4) at=$&tw2
meas tran m2_4 min v(xdut.rbl4) from=$&tw2 to=35.000n
let swing = max(swing, p2_4 - m2_4)
let vpre = max(vpre, p2_4)
meas tran x2_4 when v(xdut.x4)=$&vh fall=1 from=$&tw2 to=35.000n
meas tran q2_4 when v(q4)=$&vh rise=1 from=$&tw2 to=35.000n
let tacc = max(tacc, q2_4 - tw2)
let x1a0 = max(x1a0, x2_4 - tw2)
let nok = nok + 1 + 0*q2_4 + 0*x2_4 + 0*m2_4 + 0*p2_4
meas tran e2_5 find v(q5) at=34.950n
let nerr = nerr + abs((e2_5 gt vh) - 0)
meas tran e2_6 find v(q6) at=34.950n
let nerr = nerr + abs((e2_6 gt vh) - 1)
meas tran p2_6 find v(xdut.rbl6) at=$&tw2
meas tran m2_6 min v(xdut.rbl6) from=$&tw2 to=35.000n
let swing = max(swing, p2_6 - m2_6)
let vpre = max(vpre, p2_6)
meas tran x2_6 when v(xdut.x6)=$&vh fall=1 from=$&tw2 to=35.000n
let nok = nok + 1 + 0*x2_6 + 0*m2_6 + 0*p2_6
meas tran e2_7 find v(q7) at=34.950n
let nerr = nerr + abs((e2_7 gt vh) - 0)
meas tran e2_8 find v(q8) at=34.950n
let nerr = nerr + abs((e2_8 gt vh) - 1)
meas tran p2_8 find v(xdut.rbl8) at=$&tw2
meas tran m2_8 min v(xdut.rbl8) from=$&tw2 to=35.000n
let swing = max(swing, p2_8 - m2_8)
let vpre = max(vpre, p2_8)
meas tran x2_8 when v(xdut.x8)=$&vh fall=1 from=$&tw2 to=35.000n
meas tran q2_8 when v(q8)=$&vh rise=1 from=$&tw2 to=35.000n
let tacc = max(tacc, q2_8 - tw2)
let x1a0 = max(x1a0, x2_8 - tw2)
let nok = nok + 1 + 0*q2_8 + 0*x2_8 + 0*m2_8 + 0*p2_8
meas tran e2_9 find v(q9) at=34.950n
let nerr = nerr + abs((e2_9 gt vh) - 0)
meas tran e2_10 find v(q10) at=34.950n
let nerr = nerr + abs((e2_10 gt vh) - 1)
meas tran p2_10 find v(xdut.rbl10) at=$&tw2
meas tran m2_10 min v(xdut.rbl10) from=$&tw2 to=35.000n
let swing = max(swing, p2_10 - m2_10)
let vpre = max(vpre, p2_10)
meas tran x2_10 when v(xdut.x10)=$&vh fall=1 from=$&tw2 to=35.000n
let nok = nok + 1 + 0*x2_10 + 0*m2_10 + 0*p2_10
meas tran e2_11 find v(q11) at=34.950n
let nerr = nerr + abs((e2_11 gt vh) - 0)
meas tran e2_12 find v(q12) at=34.950n
let nerr = nerr + abs((e2_12 gt vh) - 1)
meas tran p2_12 find v(xdut.rbl12) at=$&tw2
meas tran m2_12 min v(xdut.rbl12) from=$&tw2 to=35.000n
let swing = max(swing, p2_12 - m2_12)
let vpre = max(vpre, p2_12)
meas tran x2_12 when v(xdut.x12)=$&vh fall=1 from=$&tw2 to=35.000n
meas tran q2_12 when v(q12)=$&vh rise=1 from=$&tw2 to=35.000n
let tacc = max(tacc, q2_12 - tw2)
let x1a0 = max(x1a0, x2_12 - tw2)
let nok = nok + 1 + 0*q2_12 + 0*x2_12 + 0*m2_12 + 0*p2_12
meas tran e2_13 find v(q13) at=34.950n
let nerr = nerr + abs((e2_13 gt vh) - 0)
meas tran e2_14 find v(q14) at=34.950n
let nerr = nerr + abs((e2_14 gt vh) - 1)
meas tran p2_14 find v(xdut.rbl14) at=$&tw2
meas tran m2_14 min v(xdut.rbl14) from=$&tw2 to=35.000n
let swing = max(swing, p2_14 - m2_14)
let vpre = max(vpre, p2_14)
meas tran x2_14 when v(xdut.x14)=$&vh fall=1 from=$&tw2 to=35.000n
let nok = nok + 1 + 0*x2_14 + 0*m2_14 + 0*p2_14
meas tran e2_15 find v(q15) at=34.950n
let nerr = nerr + abs((e2_15 gt vh) - 0)
meas tran e3_0 find v(q0) at=44.950n
let nerr = nerr + abs((e3_0 gt vh) - 1)
meas tran p3_0 find v(xdut.rbl0) at=$&tw3
meas tran m3_0 min v(xdut.rbl0) from=$&tw3 to=45.000n
let swing = max(swing, p3_0 - m3_0)
let vpre = max(vpre, p3_0)
meas tran x3_0 when v(xdut.x0)=$&vh fall=1 from=$&tw3 to=45.000n
let x1a1 = max(x1a1, x3_0 - tw3)
let nok = nok + 1 + 0*x3_0 + 0*m3_0 + 0*p3_0
meas tran e3_1 find v(q1) at=44.950n
let nerr = nerr + abs((e3_1 gt vh) - 1)
meas tran p3_1 find v(xdut.rbl1) at=$&tw3
meas tran m3_1 min v(xdut.rbl1) from=$&tw3 to=45.000n
let swing = max(swing, p3_1 - m3_1)
let vpre = max(vpre, p3_1)
meas tran x3_1 when v(xdut.x1)=$&vh fall=1 from=$&tw3 to=45.000n
meas tran q3_1 when v(q1)=$&vh rise=1 from=$&tw3 to=45.000n
let tacc = max(tacc, q3_1 - tw3)
let x1a0 = max(x1a0, x3_1 - tw3)
let nok = nok + 1 + 0*q3_1 + 0*x3_1 + 0*m3_1 + 0*p3_1
meas tran e3_2 find v(q2) at=44.950n
let nerr = nerr + abs((e3_2 gt vh) - 0)
meas tran e3_3 find v(q3) at=44.950n
let nerr = nerr + abs((e3_3 gt vh) - 0)
meas tran e3_4 find v(q4) at=44.950n
let nerr = nerr + abs((e3_4 gt vh) - 1)
meas tran p3_4 find v(xdut.rbl4) at=$&tw3
meas tran m3_4 min v(xdut.rbl4) from=$&tw3 to=45.000n
let swing = max(swing, p3_4 - m3_4)
let vpre = max(vpre, p3_4)
meas tran x3_4 when v(xdut.x4)=$&vh fall=1 from=$&tw3 to=45.000n
let x1a1 = max(x1a1, x3_4 - tw3)
let nok = nok + 1 + 0*x3_4 + 0*m3_4 + 0*p3_4
meas tran e3_5 find v(q5) at=44.950n
let nerr = nerr + abs((e3_5 gt vh) - 1)
meas tran p3_5 find v(xdut.rbl5) at=$&tw3
meas tran m3_5 min v(xdut.rbl5) from=$&tw3 to=45.000n
let swing = max(swing, p3_5 - m3_5)
let vpre = max(vpre, p3_5)
meas tran x3_5 when v(xdut.x5)=$&vh fall=1 from=$&tw3 to=45.000n
meas tran q3_5 when v(q5)=$&vh rise=1 from=$&tw3 to=45.000n
let tacc = max(tacc, q3_5 - tw3)
let x1a0 = max(x1a0, x3_5 - tw3)
let nok = nok + 1 + 0*q3_5 + 0*x3_5 + 0*m3_5 + 0*p3_5
meas tran e3_6 find v(q6) at=44.950n
let nerr = nerr + abs((e3_6 gt vh) - 0)
meas tran e3_7 find v(q7) at=44.950n
let nerr = nerr + abs((e3_7 gt vh) - 0)
meas tran e3_8 find v(q8) at=44.950n
let nerr = nerr + abs((e3_8 gt vh) - 1)
meas tran p3_8 find v(xdut.rbl8) at=$&tw3
meas tran m3_8 min v(xdut.rbl8) from=$&tw3 to=45.000n
let swing = max(swing, p3_8 - m3_8)
let vpre = max(vpre, p3_8)
meas tran x3_8 when v(xdut.x8)=$&vh fall=1 from=$&tw3 to=45.000n
let x1a1 = max(x1a1, x3_8 - tw3)
let nok = nok + 1 + 0*x3_8 + 0*m3_8 + 0*p3_8
meas tran e3_9 find v(q9) at=44.950n
let nerr = nerr + abs((e3_9 gt vh) - 1)
meas tran p3_9 find v(xdut.rbl9) at=$&tw3
meas tran m3_9 min v(xdut.rbl9) from=$&tw3 to=45.000n
let swing = max(swing, p3_9 - m3_9)
let vpre = max(vpre, p3_9)
meas tran x3_9 when v(xdut.x9)=$&vh fall=1 from=$&tw3 to=45.000n
meas tran q3_9 when v(q9)=$&vh rise=1 from=$&tw3 to=45.000n
let tacc = max(tacc, q3_9 - tw3)
let x1a0 = max(x1a0, x3_9 - tw3)
let nok = nok + 1 + 0*q3_9 + 0*x3_9 + 0*m3_9 + 0*p3_9
meas tran e3_10 find v(q10) at=44.950n
let nerr = nerr + abs((e3_10 gt vh) - 0)
meas tran e3_11 find v(q11) at=44.950n
let nerr = nerr + abs((e3_11 gt vh) - 0)
meas tran e3_12 find v(q12) at=44.950n
let nerr = nerr + abs((e3_12 gt vh) - 1)
meas tran p3_12 find v(xdut.rbl12) at=$&tw3
meas tran m3_12 min v(xdut.rbl12) from=$&tw3 to=45.000n
let swing = max(swing, p3_12 - m3_12)
let vpre = max(vpre, p3_12)
meas tran x3_12 when v(xdut.x12)=$&vh fall=1 from=$&tw3 to=45.000n
let x1a1 = max(x1a1, x3_12 - tw3)
let nok = nok + 1 + 0*x3_12 + 0*m3_12 + 0*p3_12
meas tran e3_13 find v(q13) at=44.950n
let nerr = nerr + abs((e3_13 gt vh) - 1)
meas tran p3_13 find v(xdut.rbl13) at=$&tw3
meas tran m3_13 min v(xdut.rbl13) from=$&tw3 to=45.000n
let swing = max(swing, p3_13 - m3_13)
let vpre = max(vpre, p3_13)
meas tran x3_13 when v(xdut.x13)=$&vh fall=1 from=$&tw3 to=45.000n
meas tran q3_13 when v(q13)=$&vh rise=1 from=$&tw3 to=45.000n
let tacc = max(tacc, q3_13 - tw3)
let x1a0 = max(x1a0, x3_13 - tw3)
let nok = nok + 1 + 0*q3_13 + 0*x3_13 + 0*m3_13 + 0*p3_13
meas tran e3_14 find v(q14) at=44.950n
let nerr = nerr + abs((e3_14 gt vh) - 0)
meas tran e3_15 find v(q15) at=44.950n
let nerr = nerr + abs((e3_15 gt vh) - 0)
meas tran e4_0 find v(q0) at=54.950n
let nerr = nerr + abs((e4_0 gt vh) - 0)
meas tran e4_1 find v(q1) at=54.950n
let nerr = nerr + abs((e4_1 gt vh) - 1)
meas tran p4_1 find v(xdut.rbl1) at=$&tw4
meas tran m4_1 min v(xdut.rbl1) from=$&tw4 to=55.000n
let swing = max(swing, p4_1 - m4_1)
let vpre = max(vpre, p4_1)
meas tran x4_1 when v(xdut.x1)=$&vh fall=1 from=$&tw4 to=55.000n
let x1a1 = max(x1a1, x4_1 - tw4)
let nok = nok + 1 + 0*x4_1 + 0*m4_1 + 0*p4_1
meas tran e4_2 find v(q2) at=54.950n
let nerr = nerr + abs((e4_2 gt vh) - 0)
meas tran e4_3 find v(q3) at=54.950n
let nerr = nerr + abs((e4_3 gt vh) - 1)
meas tran p4_3 find v(xdut.rbl3) at=$&tw4
meas tran m4_3 min v(xdut.rbl3) from=$&tw4 to=55.000n
let swing = max(swing, p4_3 - m4_3)
let vpre = max(vpre, p4_3)
meas tran x4_3 when v(xdut.x3)=$&vh fall=1 from=$&tw4 to=55.000n
let nok = nok + 1 + 0*x4_3 + 0*m4_3 + 0*p4_3
meas tran e4_4 find v(q4) at=54.950n
let nerr = nerr + abs((e4_4 gt vh) - 0)
meas tran e4_5 find v(q5) at=54.950n
let nerr = nerr + abs((e4_5 gt vh) - 1)
meas tran p4_5 find v(xdut.rbl5) at=$&tw4
meas tran m4_5 min v(xdut.rbl5) from=$&tw4 to=55.000n
let swing = max(swing, p4_5 - m4_5)
let vpre = max(vpre, p4_5)
meas tran x4_5 when v(xdut.x5)=$&vh fall=1 from=$&tw4 to=55.000n
let x1a1 = max(x1a1, x4_5 - tw4)
let nok = nok + 1 + 0*x4_5 + 0*m4_5 + 0*p4_5
meas tran e4_6 find v(q6) at=54.950n
let nerr = nerr + abs((e4_6 gt vh) - 0)
meas tran e4_7 find v(q7) at=54.950n
let nerr = nerr + abs((e4_7 gt vh) - 1)
meas tran p4_7 find v(xdut.rbl7) at=$&tw4
meas tran m4_7 min v(xdut.rbl7) from=$&tw4 to=55.000n
let swing = max(swing, p4_7 - m4_7)
let vpre = max(vpre, p4_7)
meas tran x4_7 when v(xdut.x7)=$&vh fall=1 from=$&tw4 to=55.000n
let nok = nok + 1 + 0*x4_7 + 0*m4_7 + 0*p4_7
meas tran e4_8 find v(q8) at=54.950n
let nerr = nerr + abs((e4_8 gt vh) - 0)
meas tran e4_9 find v(q9) at=54.950n
let nerr = nerr + abs((e4_9 gt vh) - 1)
meas tran p4_9 find v(xdut.rbl9) at=$&tw4
meas tran m4_9 min v(xdut.rbl9) from=$&tw4 to=55.000n
let swing = max(swing, p4_9 - m4_9)
let vpre = max(vpre, p4_9)
meas tran x4_9 when v(xdut.x9)=$&vh fall=1 from=$&tw4 to=55.000n
let x1a1 = max(x1a1, x4_9 - tw4)
let nok = nok + 1 + 0*x4_9 + 0*m4_9 + 0*p4_9
meas tran e4_10 find v(q10) at=54.950n
let nerr = nerr + abs((e4_10 gt vh) - 0)
meas tran e4_11 find v(q11) at=54.950n
let nerr = nerr + abs((e4_11 gt vh) - 1)
meas tran p4_11 find v(xdut.rbl11) at=$&tw4
meas tran m4_11 min v(xdut.rbl11) from=$&tw4 to=55.000n
let swing = max(swing, p4_11 - m4_11)
let vpre = max(vpre, p4_11)
meas tran x4_11 when v(xdut.x11)=$&vh fall=1 from=$&tw4 to=55.000n
let nok = nok + 1 + 0*x4_11 + 0*m4_11 + 0*p4_11
meas tran e4_12 find v(q12) at=54.950n
let nerr = nerr + abs((e4_12 gt vh) - 0)
meas tran e4_13 find v(q13) at=54.950n
let nerr = nerr + abs((e4_13 gt vh) - 1)
meas tran p4_13 find v(xdut.rbl13) at=$&tw4
meas tran m4_13 min v(xdut.rbl13) from=$&tw4 to=55.000n
let swing = max(swing, p4_13 - m4_13)
let vpre = max(vpre, p4_13)
meas tran x4_13 when v(xdut.x13)=$&vh fall=1 from=$&tw4 to=55.000n
let x1a1 = max(x1a1, x4_13 - tw4)
let nok = nok + 1 + 0*x4_13 + 0*m4_13 + 0*p4_13
meas tran e4_14 find v(q14) at=54.950n
let nerr = nerr + abs((e4_14 gt vh) - 0)
meas tran e4_15 find v(q15) at=54.950n
let nerr = nerr + abs((e4_15 gt vh) - 1)
meas tran p4_15 find v(xdut.rbl15) at=$&tw4
meas tran m4_15 min v(xdut.rbl15) from=$&tw4 to=55.000n
let swing = max(swing, p4_15 - m4_15)
let vpre = max(vpre, p4_15)
meas tran x4_15 when v(xdut.x15)=$&vh fall=1 from=$&tw4 to=55.000n
let nok = nok + 1 + 0*x4_15 + 0*m4_15 + 0*p4_15
meas tran e5_0 find v(q0) at=64.950n
let nerr = nerr + abs((e5_0 gt vh) - 1)
meas tran p5_0 find v(xdut.rbl0) at=$&tw5
meas tran m5_0 min v(xdut.rbl0) from=$&tw5 to=65.000n
let swing = max(swing, p5_0 - m5_0)
let vpre = max(vpre, p5_0)
meas tran x5_0 when v(xdut.x0)=$&vh fall=1 from=$&tw5 to=65.000n
meas tran q5_0 when v(q0)=$&vh rise=1 from=$&tw5 to=65.000n
let tacc = max(tacc, q5_0 - tw5)
let x1a0 = max(x1a0, x5_0 - tw5)
let nok = nok + 1 + 0*q5_0 + 0*x5_0 + 0*m5_0 + 0*p5_0
meas tran e5_1 find v(q1) at=64.950n
let nerr = nerr + abs((e5_1 gt vh) - 0)
meas tran e5_2 find v(q2) at=64.950n
let nerr = nerr + abs((e5_2 gt vh) - 1)
meas tran p5_2 find v(xdut.rbl2) at=$&tw5
meas tran m5_2 min v(xdut.rbl2) from=$&tw5 to=65.000n
let swing = max(swing, p5_2 - m5_2)
let vpre = max(vpre, p5_2)
meas tran x5_2 when v(xdut.x2)=$&vh fall=1 from=$&tw5 to=65.000n
let nok = nok + 1 + 0*x5_2 + 0*m5_2 + 0*p5_2
meas tran e5_3 find v(q3) at=64.950n
let nerr = nerr + abs((e5_3 gt vh) - 0)
meas tran e5_4 find v(q4) at=64.950n
let nerr = nerr + abs((e5_4 gt vh) - 1)
meas tran p5_4 find v(xdut.rbl4) at=$&tw5
meas tran m5_4 min v(xdut.rbl4) from=$&tw5 to=65.000n
let swing = max(swing, p5_4 - m5_4)
let vpre = max(vpre, p5_4)
meas tran x5_4 when v(xdut.x4)=$&vh fall=1 from=$&tw5 to=65.000n
meas tran q5_4 when v(q4)=$&vh rise=1 from=$&tw5 to=65.000n
let tacc = max(tacc, q5_4 - tw5)
let x1a0 = max(x1a0, x5_4 - tw5)
let nok = nok + 1 + 0*q5_4 + 0*x5_4 + 0*m5_4 + 0*p5_4
meas tran e5_5 find v(q5) at=64.950n
let nerr = nerr + abs((e5_5 gt vh) - 0)
meas tran e5_6 find v(q6) at=64.950n
let nerr = nerr + abs((e5_6 gt vh) - 1)
meas tran p5_6 find v(xdut.rbl6) at=$&tw5
meas tran m5_6 min v(xdut.rbl6) from=$&tw5 to=65.000n
let swing = max(swing, p5_6 - m5_6)
let vpre = max(vpre, p5_6)
meas tran x5_6 when v(xdut.x6)=$&vh fall=1 from=$&tw5 to=65.000n
let nok = nok + 1 + 0*x5_6 + 0*m5_6 + 0*p5_6
meas tran e5_7 find v(q7) at=64.950n
let nerr = nerr + abs((e5_7 gt vh) - 0)
meas tran e5_8 find v(q8) at=64.950n
let nerr = nerr + abs((e5_8 gt vh) - 1)
meas tran p5_8 find v(xdut.rbl8) at=$&tw5
meas tran m5_8 min v(xdut.rbl8) from=$&tw5 to=65.000n
let swing = max(swing, p5_8 - m5_8)
let vpre = max(vpre, p5_8)
meas tran x5_8 when v(xdut.x8)=$&vh fall=1 from=$&tw5 to=65.000n
meas tran q5_8 when v(q8)=$&vh rise=1 from=$&tw5 to=65.000n
let tacc = max(tacc, q5_8 - tw5)
let x1a0 = max(x1a0, x5_8 - tw5)
let nok = nok + 1 + 0*q5_8 + 0*x5_8 + 0*m5_8 + 0*p5_8
meas tran e5_9 find v(q9) at=64.950n
let nerr = nerr + abs((e5_9 gt vh) - 0)
meas tran e5_10 find v(q10) at=64.950n
let nerr = nerr + abs((e5_10 gt vh) - 1)
meas tran p5_10 find v(xdut.rbl10) at=$&tw5
meas tran m5_10 min v(xdut.rbl10) from=$&tw5 to=65.000n
let swing = max(swing, p5_10 - m5_10)
let vpre = max(vpre, p5_10)
meas tran x5_10 when v(xdut.x10)=$&vh fall=1 from=$&tw5 to=65.000n
let nok = nok + 1 + 0*x5_10 + 0*m5_10 + 0*p5_10
meas tran e5_11 find v(q11) at=64.950n
let nerr = nerr + abs((e5_11 gt vh) - 0)
meas tran e5_12 find v(q12) at=64.950n
let nerr = nerr + abs((e5_12 gt vh) - 1)
meas tran p5_12 find v(xdut.rbl12) at=$&tw5
meas tran m5_12 min v(xdut.rbl12) from=$&tw5 to=65.000n
let swing = max(swing, p5_12 - m5_12)
let vpre = max(vpre, p5_12)
meas tran x5_12 when v(xdut.x12)=$&vh fall=1 from=$&tw5 to=65.000n
meas tran q5_12 when v(q12)=$&vh rise=1 from=$&tw5 to=65.000n
let tacc = max(tacc, q5_12 - tw5)
let x1a0 = max(x1a0, x5_12 - tw5)
let nok = nok + 1 + 0*q5_12 + 0*x5_12 + 0*m5_12 + 0*p5_12
meas tran e5_13 find v(q13) at=64.950n
let nerr = nerr + abs((e5_13 gt vh) - 0)
meas tran e5_14 find v(q14) at=64.950n
let nerr = nerr + abs((e5_14 gt vh) - 1)
meas tran p5_14 find v(xdut.rbl14) at=$&tw5
meas tran m5_14 min v(xdut.rbl14) from=$&tw5 to=65.000n
let swing = max(swing, p5_14 - m5_14)
let vpre = max(vpre, p5_14)
meas tran x5_14 when v(xdut.x14)=$&vh fall=1 from=$&tw5 to=65.000n
let nok = nok + 1 + 0*x5_14 + 0*m5_14 + 0*p5_14
meas tran e5_15 find v(q15) at=64.950n
let nerr = nerr + abs((e5_15 gt vh) - 0)
let t_access_ns = tacc*1e9
let swing_v = swing
let v_pre_v = vpre
let t_clk_rwl_ns = tcr*1e9
let read_errors = nerr
let x_1a1_over_1a0 = x1a1/x1a0
if nok = 40
  print t_access_ns swing_v v_pre_v t_clk_rwl_ns read_errors x_1a1_over_1a0
else
  echo read: measurements missing on some discharging reads, no figure printed
  print nok
end
.endc
.end
