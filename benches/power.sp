power: average supply power and its split by block group, write and read alternating at 100 MHz (typed out by benches/gen_benches.py)
* cells start from .ic, every other node from 0 V (uic); KLU and device bypass gave the
* read bench's figures within 0.3 % of the plain solver
.option klu bypass=1
.include $ROOT/cells/nailrf_split.sp
.include $ROOT/cells/nailrf_wires.sp

* supply
Vdd VDD 0 {vdd}

* clock and registered inputs, first CLK rise after 10 ns of precharge from power-up
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 4.900n 10.000n)
RCLK clk_src CLK 50
VRE re_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 20.150n {vdd} 20.250n 0 30.150n 0 30.250n {vdd} 40.150n {vdd} 40.250n 0 50.150n 0 50.250n {vdd} 60.150n {vdd} 60.250n 0 70.150n 0 70.250n {vdd} 80.150n {vdd} 80.250n 0 90.150n 0 90.250n {vdd} 100.150n {vdd} 100.250n 0 110.150n 0 110.250n {vdd} 120.150n {vdd} 120.250n 0)
RRE re_src RE 1k
VWE we_src 0 pwl(0.000n {vdd} 10.150n {vdd} 10.250n 0 20.150n 0 20.250n {vdd} 30.150n {vdd} 30.250n 0 40.150n 0 40.250n {vdd} 50.150n {vdd} 50.250n 0 60.150n 0 60.250n {vdd} 70.150n {vdd} 70.250n 0 80.150n 0 80.250n {vdd} 90.150n {vdd} 90.250n 0 100.150n 0 100.250n {vdd} 110.150n {vdd} 110.250n 0 130.150n 0 130.250n {vdd})
RWE we_src WE 1k
VRA0 ra0_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 30.150n {vdd} 30.250n 0 50.150n 0 50.250n {vdd} 70.150n {vdd} 70.250n 0 110.150n 0 110.250n {vdd})
RRA0 ra0_src RA0 1k
VRA1 ra1_src 0 pwl(0.000n 0 10.150n 0 10.250n {vdd} 30.150n {vdd} 30.250n 0 70.150n 0 70.250n {vdd} 110.150n {vdd} 110.250n 0)
RRA1 ra1_src RA1 1k
VRA2 ra2_src 0 pwl(0.000n 0 30.150n 0 30.250n {vdd} 70.150n {vdd} 70.250n 0 90.150n 0 90.250n {vdd} 110.150n {vdd} 110.250n 0)
RRA2 ra2_src RA2 1k
VRA3 ra3_src 0 pwl(0.000n 0 30.150n 0 30.250n {vdd} 50.150n {vdd} 50.250n 0 70.150n 0 70.250n {vdd} 90.150n {vdd} 90.250n 0 110.150n 0 110.250n {vdd})
RRA3 ra3_src RA3 1k
VWA0 wa0_src 0 pwl(0.000n {vdd} 20.150n {vdd} 20.250n 0 40.150n 0 40.250n {vdd} 60.150n {vdd} 60.250n 0 100.150n 0 100.250n {vdd} 130.150n {vdd} 130.250n 0)
RWA0 wa0_src WA0 1k
VWA1 wa1_src 0 pwl(0.000n {vdd} 20.150n {vdd} 20.250n 0 60.150n 0 60.250n {vdd} 100.150n {vdd} 100.250n 0 130.150n 0 130.250n {vdd})
RWA1 wa1_src WA1 1k
VWA2 wa2_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 60.150n {vdd} 60.250n 0 80.150n 0 80.250n {vdd} 100.150n {vdd} 100.250n 0)
RWA2 wa2_src WA2 1k
VWA3 wa3_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd} 130.150n {vdd} 130.250n 0)
RWA3 wa3_src WA3 1k
VD0 d0_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD0 d0_src D0 1k
VD1 d1_src 0 pwl(0.000n {vdd})
RD1 d1_src D1 1k
VD2 d2_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD2 d2_src D2 1k
VD3 d3_src 0 pwl(0.000n {vdd})
RD3 d3_src D3 1k
VD4 d4_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD4 d4_src D4 1k
VD5 d5_src 0 pwl(0.000n {vdd})
RD5 d5_src D5 1k
VD6 d6_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD6 d6_src D6 1k
VD7 d7_src 0 pwl(0.000n {vdd})
RD7 d7_src D7 1k
VD8 d8_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD8 d8_src D8 1k
VD9 d9_src 0 pwl(0.000n {vdd})
RD9 d9_src D9 1k
VD10 d10_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD10 d10_src D10 1k
VD11 d11_src 0 pwl(0.000n {vdd})
RD11 d11_src D11 1k
VD12 d12_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD12 d12_src D12 1k
VD13 d13_src 0 pwl(0.000n {vdd})
RD13 d13_src D13 1k
VD14 d14_src 0 pwl(0.000n 0 20.150n 0 20.250n {vdd} 40.150n {vdd} 40.250n 0 60.150n 0 60.250n {vdd} 80.150n {vdd} 80.250n 0 100.150n 0 100.250n {vdd})
RD14 d14_src D14 1k
VD15 d15_src 0 pwl(0.000n {vdd})
RD15 d15_src D15 1k

* macro: writes and reads alternating, then an idle cycle and a write;
* each block group's supply through its own ammeter
XDUT CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_REG VDD_DIN VDD_CTRL VDD_PRE VDD_ROW VDD_COL VDD_DOUT 0 nailrf_split
* straps between the blocks
XWIRES CLK xdut.WDEN xdut.PREW_B xdut.REN xdut.WEN xdut.PRE xdut.PRE_B xdut.SE_B xdut.PREX_B xdut.LAT xdut.RP0_0 xdut.RP0_1 xdut.RP0_2 xdut.RP0_3 xdut.RP1_0 xdut.RP1_1 xdut.RP1_2 xdut.RP1_3 xdut.WP0_0 xdut.WP0_1 xdut.WP0_2 xdut.WP0_3 xdut.WP1_0 xdut.WP1_1 xdut.WP1_2 xdut.WP1_3 xdut.X0 xdut.X1 xdut.X2 xdut.X3 xdut.X4 xdut.X5 xdut.X6 xdut.X7 xdut.X8 xdut.X9 xdut.X10 xdut.X11 xdut.X12 xdut.X13 xdut.X14 xdut.X15 xdut.RBL0 xdut.RBL1 xdut.RBL2 xdut.RBL3 xdut.RBL4 xdut.RBL5 xdut.RBL6 xdut.RBL7 xdut.RBL8 xdut.RBL9 xdut.RBL10 xdut.RBL11 xdut.RBL12 xdut.RBL13 xdut.RBL14 xdut.RBL15 0 nailrf_wires
Vsup_registers VDD VDD_REG 0
Vsup_din VDD VDD_DIN 0
Vsup_ctrl VDD VDD_CTRL 0
Vsup_predec VDD VDD_PRE 0
Vsup_rowdrv VDD VDD_ROW 0
Vsup_columns VDD VDD_COL 0
Vsup_dout VDD VDD_DOUT 0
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
.ic v(xdut.xcol0.q0)=0 v(xdut.xcol0.qb0)={vdd}
.ic v(xdut.xcol1.q0)={vdd} v(xdut.xcol1.qb0)=0
.ic v(xdut.xcol2.q0)=0 v(xdut.xcol2.qb0)={vdd}
.ic v(xdut.xcol3.q0)={vdd} v(xdut.xcol3.qb0)=0
.ic v(xdut.xcol4.q0)=0 v(xdut.xcol4.qb0)={vdd}
.ic v(xdut.xcol5.q0)={vdd} v(xdut.xcol5.qb0)=0
.ic v(xdut.xcol6.q0)=0 v(xdut.xcol6.qb0)={vdd}
.ic v(xdut.xcol7.q0)={vdd} v(xdut.xcol7.qb0)=0
.ic v(xdut.xcol8.q0)=0 v(xdut.xcol8.qb0)={vdd}
.ic v(xdut.xcol9.q0)={vdd} v(xdut.xcol9.qb0)=0
.ic v(xdut.xcol10.q0)=0 v(xdut.xcol10.qb0)={vdd}
.ic v(xdut.xcol11.q0)={vdd} v(xdut.xcol11.qb0)=0
.ic v(xdut.xcol12.q0)=0 v(xdut.xcol12.qb0)={vdd}
.ic v(xdut.xcol13.q0)={vdd} v(xdut.xcol13.qb0)=0
.ic v(xdut.xcol14.q0)=0 v(xdut.xcol14.qb0)={vdd}
.ic v(xdut.xcol15.q0)={vdd} v(xdut.xcol15.qb0)=0
.ic v(xdut.xcol0.q1)={vdd} v(xdut.xcol0.qb1)=0
.ic v(xdut.xcol1.q1)=0 v(xdut.xcol1.qb1)={vdd}
.ic v(xdut.xcol2.q1)={vdd} v(xdut.xcol2.qb1)=0
.ic v(xdut.xcol3.q1)=0 v(xdut.xcol3.qb1)={vdd}
.ic v(xdut.xcol4.q1)={vdd} v(xdut.xcol4.qb1)=0
.ic v(xdut.xcol5.q1)=0 v(xdut.xcol5.qb1)={vdd}
.ic v(xdut.xcol6.q1)={vdd} v(xdut.xcol6.qb1)=0
.ic v(xdut.xcol7.q1)=0 v(xdut.xcol7.qb1)={vdd}
.ic v(xdut.xcol8.q1)={vdd} v(xdut.xcol8.qb1)=0
.ic v(xdut.xcol9.q1)=0 v(xdut.xcol9.qb1)={vdd}
.ic v(xdut.xcol10.q1)={vdd} v(xdut.xcol10.qb1)=0
.ic v(xdut.xcol11.q1)=0 v(xdut.xcol11.qb1)={vdd}
.ic v(xdut.xcol12.q1)={vdd} v(xdut.xcol12.qb1)=0
.ic v(xdut.xcol13.q1)=0 v(xdut.xcol13.qb1)={vdd}
.ic v(xdut.xcol14.q1)={vdd} v(xdut.xcol14.qb1)=0
.ic v(xdut.xcol15.q1)=0 v(xdut.xcol15.qb1)={vdd}
.ic v(xdut.xcol0.q2)=0 v(xdut.xcol0.qb2)={vdd}
.ic v(xdut.xcol1.q2)={vdd} v(xdut.xcol1.qb2)=0
.ic v(xdut.xcol2.q2)=0 v(xdut.xcol2.qb2)={vdd}
.ic v(xdut.xcol3.q2)={vdd} v(xdut.xcol3.qb2)=0
.ic v(xdut.xcol4.q2)=0 v(xdut.xcol4.qb2)={vdd}
.ic v(xdut.xcol5.q2)={vdd} v(xdut.xcol5.qb2)=0
.ic v(xdut.xcol6.q2)=0 v(xdut.xcol6.qb2)={vdd}
.ic v(xdut.xcol7.q2)={vdd} v(xdut.xcol7.qb2)=0
.ic v(xdut.xcol8.q2)=0 v(xdut.xcol8.qb2)={vdd}
.ic v(xdut.xcol9.q2)={vdd} v(xdut.xcol9.qb2)=0
.ic v(xdut.xcol10.q2)=0 v(xdut.xcol10.qb2)={vdd}
.ic v(xdut.xcol11.q2)={vdd} v(xdut.xcol11.qb2)=0
.ic v(xdut.xcol12.q2)=0 v(xdut.xcol12.qb2)={vdd}
.ic v(xdut.xcol13.q2)={vdd} v(xdut.xcol13.qb2)=0
.ic v(xdut.xcol14.q2)=0 v(xdut.xcol14.qb2)={vdd}
.ic v(xdut.xcol15.q2)={vdd} v(xdut.xcol15.qb2)=0
.ic v(xdut.xcol0.q3)={vdd} v(xdut.xcol0.qb3)=0
.ic v(xdut.xcol1.q3)=0 v(xdut.xcol1.qb3)={vdd}
.ic v(xdut.xcol2.q3)={vdd} v(xdut.xcol2.qb3)=0
.ic v(xdut.xcol3.q3)=0 v(xdut.xcol3.qb3)={vdd}
.ic v(xdut.xcol4.q3)={vdd} v(xdut.xcol4.qb3)=0
.ic v(xdut.xcol5.q3)=0 v(xdut.xcol5.qb3)={vdd}
.ic v(xdut.xcol6.q3)={vdd} v(xdut.xcol6.qb3)=0
.ic v(xdut.xcol7.q3)=0 v(xdut.xcol7.qb3)={vdd}
.ic v(xdut.xcol8.q3)={vdd} v(xdut.xcol8.qb3)=0
.ic v(xdut.xcol9.q3)=0 v(xdut.xcol9.qb3)={vdd}
.ic v(xdut.xcol10.q3)={vdd} v(xdut.xcol10.qb3)=0
.ic v(xdut.xcol11.q3)=0 v(xdut.xcol11.qb3)={vdd}
.ic v(xdut.xcol12.q3)={vdd} v(xdut.xcol12.qb3)=0
.ic v(xdut.xcol13.q3)=0 v(xdut.xcol13.qb3)={vdd}
.ic v(xdut.xcol14.q3)={vdd} v(xdut.xcol14.qb3)=0
.ic v(xdut.xcol15.q3)=0 v(xdut.xcol15.qb3)={vdd}
.ic v(xdut.xcol0.q4)=0 v(xdut.xcol0.qb4)={vdd}
.ic v(xdut.xcol1.q4)={vdd} v(xdut.xcol1.qb4)=0
.ic v(xdut.xcol2.q4)=0 v(xdut.xcol2.qb4)={vdd}
.ic v(xdut.xcol3.q4)={vdd} v(xdut.xcol3.qb4)=0
.ic v(xdut.xcol4.q4)=0 v(xdut.xcol4.qb4)={vdd}
.ic v(xdut.xcol5.q4)={vdd} v(xdut.xcol5.qb4)=0
.ic v(xdut.xcol6.q4)=0 v(xdut.xcol6.qb4)={vdd}
.ic v(xdut.xcol7.q4)={vdd} v(xdut.xcol7.qb4)=0
.ic v(xdut.xcol8.q4)=0 v(xdut.xcol8.qb4)={vdd}
.ic v(xdut.xcol9.q4)={vdd} v(xdut.xcol9.qb4)=0
.ic v(xdut.xcol10.q4)=0 v(xdut.xcol10.qb4)={vdd}
.ic v(xdut.xcol11.q4)={vdd} v(xdut.xcol11.qb4)=0
.ic v(xdut.xcol12.q4)=0 v(xdut.xcol12.qb4)={vdd}
.ic v(xdut.xcol13.q4)={vdd} v(xdut.xcol13.qb4)=0
.ic v(xdut.xcol14.q4)=0 v(xdut.xcol14.qb4)={vdd}
.ic v(xdut.xcol15.q4)={vdd} v(xdut.xcol15.qb4)=0
.ic v(xdut.xcol0.q5)={vdd} v(xdut.xcol0.qb5)=0
.ic v(xdut.xcol1.q5)=0 v(xdut.xcol1.qb5)={vdd}
.ic v(xdut.xcol2.q5)={vdd} v(xdut.xcol2.qb5)=0
.ic v(xdut.xcol3.q5)=0 v(xdut.xcol3.qb5)={vdd}
.ic v(xdut.xcol4.q5)={vdd} v(xdut.xcol4.qb5)=0
.ic v(xdut.xcol5.q5)=0 v(xdut.xcol5.qb5)={vdd}
.ic v(xdut.xcol6.q5)={vdd} v(xdut.xcol6.qb5)=0
.ic v(xdut.xcol7.q5)=0 v(xdut.xcol7.qb5)={vdd}
.ic v(xdut.xcol8.q5)={vdd} v(xdut.xcol8.qb5)=0
.ic v(xdut.xcol9.q5)=0 v(xdut.xcol9.qb5)={vdd}
.ic v(xdut.xcol10.q5)={vdd} v(xdut.xcol10.qb5)=0
.ic v(xdut.xcol11.q5)=0 v(xdut.xcol11.qb5)={vdd}
.ic v(xdut.xcol12.q5)={vdd} v(xdut.xcol12.qb5)=0
.ic v(xdut.xcol13.q5)=0 v(xdut.xcol13.qb5)={vdd}
.ic v(xdut.xcol14.q5)={vdd} v(xdut.xcol14.qb5)=0
.ic v(xdut.xcol15.q5)=0 v(xdut.xcol15.qb5)={vdd}
.ic v(xdut.xcol0.q6)=0 v(xdut.xcol0.qb6)={vdd}
.ic v(xdut.xcol1.q6)={vdd} v(xdut.xcol1.qb6)=0
.ic v(xdut.xcol2.q6)=0 v(xdut.xcol2.qb6)={vdd}
.ic v(xdut.xcol3.q6)={vdd} v(xdut.xcol3.qb6)=0
.ic v(xdut.xcol4.q6)=0 v(xdut.xcol4.qb6)={vdd}
.ic v(xdut.xcol5.q6)={vdd} v(xdut.xcol5.qb6)=0
.ic v(xdut.xcol6.q6)=0 v(xdut.xcol6.qb6)={vdd}
.ic v(xdut.xcol7.q6)={vdd} v(xdut.xcol7.qb6)=0
.ic v(xdut.xcol8.q6)=0 v(xdut.xcol8.qb6)={vdd}
.ic v(xdut.xcol9.q6)={vdd} v(xdut.xcol9.qb6)=0
.ic v(xdut.xcol10.q6)=0 v(xdut.xcol10.qb6)={vdd}
.ic v(xdut.xcol11.q6)={vdd} v(xdut.xcol11.qb6)=0
.ic v(xdut.xcol12.q6)=0 v(xdut.xcol12.qb6)={vdd}
.ic v(xdut.xcol13.q6)={vdd} v(xdut.xcol13.qb6)=0
.ic v(xdut.xcol14.q6)=0 v(xdut.xcol14.qb6)={vdd}
.ic v(xdut.xcol15.q6)={vdd} v(xdut.xcol15.qb6)=0
.ic v(xdut.xcol0.q7)={vdd} v(xdut.xcol0.qb7)=0
.ic v(xdut.xcol1.q7)=0 v(xdut.xcol1.qb7)={vdd}
.ic v(xdut.xcol2.q7)={vdd} v(xdut.xcol2.qb7)=0
.ic v(xdut.xcol3.q7)=0 v(xdut.xcol3.qb7)={vdd}
.ic v(xdut.xcol4.q7)={vdd} v(xdut.xcol4.qb7)=0
.ic v(xdut.xcol5.q7)=0 v(xdut.xcol5.qb7)={vdd}
.ic v(xdut.xcol6.q7)={vdd} v(xdut.xcol6.qb7)=0
.ic v(xdut.xcol7.q7)=0 v(xdut.xcol7.qb7)={vdd}
.ic v(xdut.xcol8.q7)={vdd} v(xdut.xcol8.qb7)=0
.ic v(xdut.xcol9.q7)=0 v(xdut.xcol9.qb7)={vdd}
.ic v(xdut.xcol10.q7)={vdd} v(xdut.xcol10.qb7)=0
.ic v(xdut.xcol11.q7)=0 v(xdut.xcol11.qb7)={vdd}
.ic v(xdut.xcol12.q7)={vdd} v(xdut.xcol12.qb7)=0
.ic v(xdut.xcol13.q7)=0 v(xdut.xcol13.qb7)={vdd}
.ic v(xdut.xcol14.q7)={vdd} v(xdut.xcol14.qb7)=0
.ic v(xdut.xcol15.q7)=0 v(xdut.xcol15.qb7)={vdd}
.ic v(xdut.xcol0.q8)=0 v(xdut.xcol0.qb8)={vdd}
.ic v(xdut.xcol1.q8)={vdd} v(xdut.xcol1.qb8)=0
.ic v(xdut.xcol2.q8)=0 v(xdut.xcol2.qb8)={vdd}
.ic v(xdut.xcol3.q8)={vdd} v(xdut.xcol3.qb8)=0
.ic v(xdut.xcol4.q8)=0 v(xdut.xcol4.qb8)={vdd}
.ic v(xdut.xcol5.q8)={vdd} v(xdut.xcol5.qb8)=0
.ic v(xdut.xcol6.q8)=0 v(xdut.xcol6.qb8)={vdd}
.ic v(xdut.xcol7.q8)={vdd} v(xdut.xcol7.qb8)=0
.ic v(xdut.xcol8.q8)=0 v(xdut.xcol8.qb8)={vdd}
.ic v(xdut.xcol9.q8)={vdd} v(xdut.xcol9.qb8)=0
.ic v(xdut.xcol10.q8)=0 v(xdut.xcol10.qb8)={vdd}
.ic v(xdut.xcol11.q8)={vdd} v(xdut.xcol11.qb8)=0
.ic v(xdut.xcol12.q8)=0 v(xdut.xcol12.qb8)={vdd}
.ic v(xdut.xcol13.q8)={vdd} v(xdut.xcol13.qb8)=0
.ic v(xdut.xcol14.q8)=0 v(xdut.xcol14.qb8)={vdd}
.ic v(xdut.xcol15.q8)={vdd} v(xdut.xcol15.qb8)=0
.ic v(xdut.xcol0.q9)={vdd} v(xdut.xcol0.qb9)=0
.ic v(xdut.xcol1.q9)=0 v(xdut.xcol1.qb9)={vdd}
.ic v(xdut.xcol2.q9)={vdd} v(xdut.xcol2.qb9)=0
.ic v(xdut.xcol3.q9)=0 v(xdut.xcol3.qb9)={vdd}
.ic v(xdut.xcol4.q9)={vdd} v(xdut.xcol4.qb9)=0
.ic v(xdut.xcol5.q9)=0 v(xdut.xcol5.qb9)={vdd}
.ic v(xdut.xcol6.q9)={vdd} v(xdut.xcol6.qb9)=0
.ic v(xdut.xcol7.q9)=0 v(xdut.xcol7.qb9)={vdd}
.ic v(xdut.xcol8.q9)={vdd} v(xdut.xcol8.qb9)=0
.ic v(xdut.xcol9.q9)=0 v(xdut.xcol9.qb9)={vdd}
.ic v(xdut.xcol10.q9)={vdd} v(xdut.xcol10.qb9)=0
.ic v(xdut.xcol11.q9)=0 v(xdut.xcol11.qb9)={vdd}
.ic v(xdut.xcol12.q9)={vdd} v(xdut.xcol12.qb9)=0
.ic v(xdut.xcol13.q9)=0 v(xdut.xcol13.qb9)={vdd}
.ic v(xdut.xcol14.q9)={vdd} v(xdut.xcol14.qb9)=0
.ic v(xdut.xcol15.q9)=0 v(xdut.xcol15.qb9)={vdd}
.ic v(xdut.xcol0.q10)=0 v(xdut.xcol0.qb10)={vdd}
.ic v(xdut.xcol1.q10)={vdd} v(xdut.xcol1.qb10)=0
.ic v(xdut.xcol2.q10)=0 v(xdut.xcol2.qb10)={vdd}
.ic v(xdut.xcol3.q10)={vdd} v(xdut.xcol3.qb10)=0
.ic v(xdut.xcol4.q10)=0 v(xdut.xcol4.qb10)={vdd}
.ic v(xdut.xcol5.q10)={vdd} v(xdut.xcol5.qb10)=0
.ic v(xdut.xcol6.q10)=0 v(xdut.xcol6.qb10)={vdd}
.ic v(xdut.xcol7.q10)={vdd} v(xdut.xcol7.qb10)=0
.ic v(xdut.xcol8.q10)=0 v(xdut.xcol8.qb10)={vdd}
.ic v(xdut.xcol9.q10)={vdd} v(xdut.xcol9.qb10)=0
.ic v(xdut.xcol10.q10)=0 v(xdut.xcol10.qb10)={vdd}
.ic v(xdut.xcol11.q10)={vdd} v(xdut.xcol11.qb10)=0
.ic v(xdut.xcol12.q10)=0 v(xdut.xcol12.qb10)={vdd}
.ic v(xdut.xcol13.q10)={vdd} v(xdut.xcol13.qb10)=0
.ic v(xdut.xcol14.q10)=0 v(xdut.xcol14.qb10)={vdd}
.ic v(xdut.xcol15.q10)={vdd} v(xdut.xcol15.qb10)=0
.ic v(xdut.xcol0.q11)={vdd} v(xdut.xcol0.qb11)=0
.ic v(xdut.xcol1.q11)=0 v(xdut.xcol1.qb11)={vdd}
.ic v(xdut.xcol2.q11)={vdd} v(xdut.xcol2.qb11)=0
.ic v(xdut.xcol3.q11)=0 v(xdut.xcol3.qb11)={vdd}
.ic v(xdut.xcol4.q11)={vdd} v(xdut.xcol4.qb11)=0
.ic v(xdut.xcol5.q11)=0 v(xdut.xcol5.qb11)={vdd}
.ic v(xdut.xcol6.q11)={vdd} v(xdut.xcol6.qb11)=0
.ic v(xdut.xcol7.q11)=0 v(xdut.xcol7.qb11)={vdd}
.ic v(xdut.xcol8.q11)={vdd} v(xdut.xcol8.qb11)=0
.ic v(xdut.xcol9.q11)=0 v(xdut.xcol9.qb11)={vdd}
.ic v(xdut.xcol10.q11)={vdd} v(xdut.xcol10.qb11)=0
.ic v(xdut.xcol11.q11)=0 v(xdut.xcol11.qb11)={vdd}
.ic v(xdut.xcol12.q11)={vdd} v(xdut.xcol12.qb11)=0
.ic v(xdut.xcol13.q11)=0 v(xdut.xcol13.qb11)={vdd}
.ic v(xdut.xcol14.q11)={vdd} v(xdut.xcol14.qb11)=0
.ic v(xdut.xcol15.q11)=0 v(xdut.xcol15.qb11)={vdd}
.ic v(xdut.xcol0.q12)=0 v(xdut.xcol0.qb12)={vdd}
.ic v(xdut.xcol1.q12)={vdd} v(xdut.xcol1.qb12)=0
.ic v(xdut.xcol2.q12)=0 v(xdut.xcol2.qb12)={vdd}
.ic v(xdut.xcol3.q12)={vdd} v(xdut.xcol3.qb12)=0
.ic v(xdut.xcol4.q12)=0 v(xdut.xcol4.qb12)={vdd}
.ic v(xdut.xcol5.q12)={vdd} v(xdut.xcol5.qb12)=0
.ic v(xdut.xcol6.q12)=0 v(xdut.xcol6.qb12)={vdd}
.ic v(xdut.xcol7.q12)={vdd} v(xdut.xcol7.qb12)=0
.ic v(xdut.xcol8.q12)=0 v(xdut.xcol8.qb12)={vdd}
.ic v(xdut.xcol9.q12)={vdd} v(xdut.xcol9.qb12)=0
.ic v(xdut.xcol10.q12)=0 v(xdut.xcol10.qb12)={vdd}
.ic v(xdut.xcol11.q12)={vdd} v(xdut.xcol11.qb12)=0
.ic v(xdut.xcol12.q12)=0 v(xdut.xcol12.qb12)={vdd}
.ic v(xdut.xcol13.q12)={vdd} v(xdut.xcol13.qb12)=0
.ic v(xdut.xcol14.q12)=0 v(xdut.xcol14.qb12)={vdd}
.ic v(xdut.xcol15.q12)={vdd} v(xdut.xcol15.qb12)=0
.ic v(xdut.xcol0.q13)={vdd} v(xdut.xcol0.qb13)=0
.ic v(xdut.xcol1.q13)=0 v(xdut.xcol1.qb13)={vdd}
.ic v(xdut.xcol2.q13)={vdd} v(xdut.xcol2.qb13)=0
.ic v(xdut.xcol3.q13)=0 v(xdut.xcol3.qb13)={vdd}
.ic v(xdut.xcol4.q13)={vdd} v(xdut.xcol4.qb13)=0
.ic v(xdut.xcol5.q13)=0 v(xdut.xcol5.qb13)={vdd}
.ic v(xdut.xcol6.q13)={vdd} v(xdut.xcol6.qb13)=0
.ic v(xdut.xcol7.q13)=0 v(xdut.xcol7.qb13)={vdd}
.ic v(xdut.xcol8.q13)={vdd} v(xdut.xcol8.qb13)=0
.ic v(xdut.xcol9.q13)=0 v(xdut.xcol9.qb13)={vdd}
.ic v(xdut.xcol10.q13)={vdd} v(xdut.xcol10.qb13)=0
.ic v(xdut.xcol11.q13)=0 v(xdut.xcol11.qb13)={vdd}
.ic v(xdut.xcol12.q13)={vdd} v(xdut.xcol12.qb13)=0
.ic v(xdut.xcol13.q13)=0 v(xdut.xcol13.qb13)={vdd}
.ic v(xdut.xcol14.q13)={vdd} v(xdut.xcol14.qb13)=0
.ic v(xdut.xcol15.q13)=0 v(xdut.xcol15.qb13)={vdd}
.ic v(xdut.xcol0.q14)=0 v(xdut.xcol0.qb14)={vdd}
.ic v(xdut.xcol1.q14)={vdd} v(xdut.xcol1.qb14)=0
.ic v(xdut.xcol2.q14)=0 v(xdut.xcol2.qb14)={vdd}
.ic v(xdut.xcol3.q14)={vdd} v(xdut.xcol3.qb14)=0
.ic v(xdut.xcol4.q14)=0 v(xdut.xcol4.qb14)={vdd}
.ic v(xdut.xcol5.q14)={vdd} v(xdut.xcol5.qb14)=0
.ic v(xdut.xcol6.q14)=0 v(xdut.xcol6.qb14)={vdd}
.ic v(xdut.xcol7.q14)={vdd} v(xdut.xcol7.qb14)=0
.ic v(xdut.xcol8.q14)=0 v(xdut.xcol8.qb14)={vdd}
.ic v(xdut.xcol9.q14)={vdd} v(xdut.xcol9.qb14)=0
.ic v(xdut.xcol10.q14)=0 v(xdut.xcol10.qb14)={vdd}
.ic v(xdut.xcol11.q14)={vdd} v(xdut.xcol11.qb14)=0
.ic v(xdut.xcol12.q14)=0 v(xdut.xcol12.qb14)={vdd}
.ic v(xdut.xcol13.q14)={vdd} v(xdut.xcol13.qb14)=0
.ic v(xdut.xcol14.q14)=0 v(xdut.xcol14.qb14)={vdd}
.ic v(xdut.xcol15.q14)={vdd} v(xdut.xcol15.qb14)=0
.ic v(xdut.xcol0.q15)={vdd} v(xdut.xcol0.qb15)=0
.ic v(xdut.xcol1.q15)=0 v(xdut.xcol1.qb15)={vdd}
.ic v(xdut.xcol2.q15)={vdd} v(xdut.xcol2.qb15)=0
.ic v(xdut.xcol3.q15)=0 v(xdut.xcol3.qb15)={vdd}
.ic v(xdut.xcol4.q15)={vdd} v(xdut.xcol4.qb15)=0
.ic v(xdut.xcol5.q15)=0 v(xdut.xcol5.qb15)={vdd}
.ic v(xdut.xcol6.q15)={vdd} v(xdut.xcol6.qb15)=0
.ic v(xdut.xcol7.q15)=0 v(xdut.xcol7.qb15)={vdd}
.ic v(xdut.xcol8.q15)={vdd} v(xdut.xcol8.qb15)=0
.ic v(xdut.xcol9.q15)=0 v(xdut.xcol9.qb15)={vdd}
.ic v(xdut.xcol10.q15)={vdd} v(xdut.xcol10.qb15)=0
.ic v(xdut.xcol11.q15)=0 v(xdut.xcol11.qb15)={vdd}
.ic v(xdut.xcol12.q15)={vdd} v(xdut.xcol12.qb15)=0
.ic v(xdut.xcol13.q15)=0 v(xdut.xcol13.qb15)={vdd}
.ic v(xdut.xcol14.q15)={vdd} v(xdut.xcol14.qb15)=0
.ic v(xdut.xcol15.q15)=0 v(xdut.xcol15.qb15)={vdd}

* avg_power_mw over whole cycles from the third; p_GROUP_mw: the same average of each
* block group's supply current times VDD, printed only when every group was measured,
* with split_sum_mw their sum; a line's charge counts in the group that drives it (the
* phase lines in ctrl, the wordlines in rowdrv); q_hold_errors: Q bits that differ from
* the last word read at the end of each later write or idle cycle
.save i(vdd) v(vdd) i(vsup_registers) i(vsup_din) i(vsup_ctrl) i(vsup_predec) i(vsup_rowdrv) i(vsup_columns) i(vsup_dout) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 100p 150.000n uic
.control
run
meas tran iavg avg i(vdd) from=30.000n to=130.000n
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let avg_power_mw = -iavg*vsup*1e3
print avg_power_mw

* split: each group's current flows from VDD into its own port
let ngroups = 0
let split = 0
meas tran i_registers avg i(vsup_registers) from=30.000n to=130.000n
let p_registers_mw = i_registers*vsup*1e3
let split = split + p_registers_mw
let ngroups = ngroups + 1 + 0*i_registers
meas tran i_din avg i(vsup_din) from=30.000n to=130.000n
let p_din_mw = i_din*vsup*1e3
let split = split + p_din_mw
let ngroups = ngroups + 1 + 0*i_din
meas tran i_ctrl avg i(vsup_ctrl) from=30.000n to=130.000n
let p_ctrl_mw = i_ctrl*vsup*1e3
let split = split + p_ctrl_mw
let ngroups = ngroups + 1 + 0*i_ctrl
meas tran i_predec avg i(vsup_predec) from=30.000n to=130.000n
let p_predec_mw = i_predec*vsup*1e3
let split = split + p_predec_mw
let ngroups = ngroups + 1 + 0*i_predec
meas tran i_rowdrv avg i(vsup_rowdrv) from=30.000n to=130.000n
let p_rowdrv_mw = i_rowdrv*vsup*1e3
let split = split + p_rowdrv_mw
let ngroups = ngroups + 1 + 0*i_rowdrv
meas tran i_columns avg i(vsup_columns) from=30.000n to=130.000n
let p_columns_mw = i_columns*vsup*1e3
let split = split + p_columns_mw
let ngroups = ngroups + 1 + 0*i_columns
meas tran i_dout avg i(vsup_dout) from=30.000n to=130.000n
let p_dout_mw = i_dout*vsup*1e3
let split = split + p_dout_mw
let ngroups = ngroups + 1 + 0*i_dout
if ngroups = 7
  let split_sum_mw = split
  print p_registers_mw p_din_mw p_ctrl_mw p_predec_mw p_rowdrv_mw p_columns_mw p_dout_mw split_sum_mw
else
  echo power: no split printed as the supply current of a block group is missing
end

let nerr = 0
let nok = 0
meas tran h2_0 find v(q0) at=39.950n
let nerr = nerr + abs((h2_0 gt vh) - 0)
let nok = nok + 1 + 0*h2_0
meas tran h2_1 find v(q1) at=39.950n
let nerr = nerr + abs((h2_1 gt vh) - 1)
let nok = nok + 1 + 0*h2_1
meas tran h2_2 find v(q2) at=39.950n
let nerr = nerr + abs((h2_2 gt vh) - 0)
let nok = nok + 1 + 0*h2_2
meas tran h2_3 find v(q3) at=39.950n
let nerr = nerr + abs((h2_3 gt vh) - 1)
let nok = nok + 1 + 0*h2_3
meas tran h2_4 find v(q4) at=39.950n
let nerr = nerr + abs((h2_4 gt vh) - 0)
let nok = nok + 1 + 0*h2_4
meas tran h2_5 find v(q5) at=39.950n
let nerr = nerr + abs((h2_5 gt vh) - 1)
let nok = nok + 1 + 0*h2_5
meas tran h2_6 find v(q6) at=39.950n
let nerr = nerr + abs((h2_6 gt vh) - 0)
let nok = nok + 1 + 0*h2_6
meas tran h2_7 find v(q7) at=39.950n
let nerr = nerr + abs((h2_7 gt vh) - 1)
let nok = nok + 1 + 0*h2_7
meas tran h2_8 find v(q8) at=39.950n
let nerr = nerr + abs((h2_8 gt vh) - 0)
let nok = nok + 1 + 0*h2_8
meas tran h2_9 find v(q9) at=39.950n
let nerr = nerr + abs((h2_9 gt vh) - 1)
let nok = nok + 1 + 0*h2_9
meas tran h2_10 find v(q10) at=39.950n
let nerr = nerr + abs((h2_10 gt vh) - 0)
let nok = nok + 1 + 0*h2_10
meas tran h2_11 find v(q11) at=39.950n
let nerr = nerr + abs((h2_11 gt vh) - 1)
let nok = nok + 1 + 0*h2_11
meas tran h2_12 find v(q12) at=39.950n
let nerr = nerr + abs((h2_12 gt vh) - 0)
let nok = nok + 1 + 0*h2_12
meas tran h2_13 find v(q13) at=39.950n
let nerr = nerr + abs((h2_13 gt vh) - 1)
let nok = nok + 1 + 0*h2_13
meas tran h2_14 find v(q14) at=39.950n
let nerr = nerr + abs((h2_14 gt vh) - 0)
let nok = nok + 1 + 0*h2_14
meas tran h2_15 find v(q15) at=39.950n
let nerr = nerr + abs((h2_15 gt vh) - 1)
let nok = nok + 1 + 0*h2_15
meas tran h4_0 find v(q0) at=59.950n
let nerr = nerr + abs((h4_0 gt vh) - 1)
let nok = nok + 1 + 0*h4_0
meas tran h4_1 find v(q1) at=59.950n
let nerr = nerr + abs((h4_1 gt vh) - 1)
let nok = nok + 1 + 0*h4_1
meas tran h4_2 find v(q2) at=59.950n
let nerr = nerr + abs((h4_2 gt vh) - 1)
let nok = nok + 1 + 0*h4_2
meas tran h4_3 find v(q3) at=59.950n
let nerr = nerr + abs((h4_3 gt vh) - 1)
let nok = nok + 1 + 0*h4_3
meas tran h4_4 find v(q4) at=59.950n
let nerr = nerr + abs((h4_4 gt vh) - 1)
let nok = nok + 1 + 0*h4_4
meas tran h4_5 find v(q5) at=59.950n
let nerr = nerr + abs((h4_5 gt vh) - 1)
let nok = nok + 1 + 0*h4_5
meas tran h4_6 find v(q6) at=59.950n
let nerr = nerr + abs((h4_6 gt vh) - 1)
let nok = nok + 1 + 0*h4_6
meas tran h4_7 find v(q7) at=59.950n
let nerr = nerr + abs((h4_7 gt vh) - 1)
let nok = nok + 1 + 0*h4_7
meas tran h4_8 find v(q8) at=59.950n
let nerr = nerr + abs((h4_8 gt vh) - 1)
let nok = nok + 1 + 0*h4_8
meas tran h4_9 find v(q9) at=59.950n
let nerr = nerr + abs((h4_9 gt vh) - 1)
let nok = nok + 1 + 0*h4_9
meas tran h4_10 find v(q10) at=59.950n
let nerr = nerr + abs((h4_10 gt vh) - 1)
let nok = nok + 1 + 0*h4_10
meas tran h4_11 find v(q11) at=59.950n
let nerr = nerr + abs((h4_11 gt vh) - 1)
let nok = nok + 1 + 0*h4_11
meas tran h4_12 find v(q12) at=59.950n
let nerr = nerr + abs((h4_12 gt vh) - 1)
let nok = nok + 1 + 0*h4_12
meas tran h4_13 find v(q13) at=59.950n
let nerr = nerr + abs((h4_13 gt vh) - 1)
let nok = nok + 1 + 0*h4_13
meas tran h4_14 find v(q14) at=59.950n
let nerr = nerr + abs((h4_14 gt vh) - 1)
let nok = nok + 1 + 0*h4_14
meas tran h4_15 find v(q15) at=59.950n
let nerr = nerr + abs((h4_15 gt vh) - 1)
let nok = nok + 1 + 0*h4_15
meas tran h6_0 find v(q0) at=79.950n
let nerr = nerr + abs((h6_0 gt vh) - 0)
let nok = nok + 1 + 0*h6_0
meas tran h6_1 find v(q1) at=79.950n
let nerr = nerr + abs((h6_1 gt vh) - 1)
let nok = nok + 1 + 0*h6_1
meas tran h6_2 find v(q2) at=79.950n
let nerr = nerr + abs((h6_2 gt vh) - 0)
let nok = nok + 1 + 0*h6_2
meas tran h6_3 find v(q3) at=79.950n
let nerr = nerr + abs((h6_3 gt vh) - 1)
let nok = nok + 1 + 0*h6_3
meas tran h6_4 find v(q4) at=79.950n
let nerr = nerr + abs((h6_4 gt vh) - 0)
let nok = nok + 1 + 0*h6_4
meas tran h6_5 find v(q5) at=79.950n
let nerr = nerr + abs((h6_5 gt vh) - 1)
let nok = nok + 1 + 0*h6_5
meas tran h6_6 find v(q6) at=79.950n
let nerr = nerr + abs((h6_6 gt vh) - 0)
let nok = nok + 1 + 0*h6_6
meas tran h6_7 find v(q7) at=79.950n
let nerr = nerr + abs((h6_7 gt vh) - 1)
let nok = nok + 1 + 0*h6_7
meas tran h6_8 find v(q8) at=79.950n
let nerr = nerr + abs((h6_8 gt vh) - 0)
let nok = nok + 1 + 0*h6_8
meas tran h6_9 find v(q9) at=79.950n
let nerr = nerr + abs((h6_9 gt vh) - 1)
let nok = nok + 1 + 0*h6_9
meas tran h6_10 find v(q10) at=79.950n
let nerr = nerr + abs((h6_10 gt vh) - 0)
let nok = nok + 1 + 0*h6_10
meas tran h6_11 find v(q11) at=79.950n
let nerr = nerr + abs((h6_11 gt vh) - 1)
let nok = nok + 1 + 0*h6_11
meas tran h6_12 find v(q12) at=79.950n
let nerr = nerr + abs((h6_12 gt vh) - 0)
let nok = nok + 1 + 0*h6_12
meas tran h6_13 find v(q13) at=79.950n
let nerr = nerr + abs((h6_13 gt vh) - 1)
let nok = nok + 1 + 0*h6_13
meas tran h6_14 find v(q14) at=79.950n
let nerr = nerr + abs((h6_14 gt vh) - 0)
let nok = nok + 1 + 0*h6_14
meas tran h6_15 find v(q15) at=79.950n
let nerr = nerr + abs((h6_15 gt vh) - 1)
let nok = nok + 1 + 0*h6_15
meas tran h8_0 find v(q0) at=99.950n
let nerr = nerr + abs((h8_0 gt vh) - 1)
let nok = nok + 1 + 0*h8_0
meas tran h8_1 find v(q1) at=99.950n
let nerr = nerr + abs((h8_1 gt vh) - 1)
let nok = nok + 1 + 0*h8_1
meas tran h8_2 find v(q2) at=99.950n
let nerr = nerr + abs((h8_2 gt vh) - 1)
let nok = nok + 1 + 0*h8_2
meas tran h8_3 find v(q3) at=99.950n
let nerr = nerr + abs((h8_3 gt vh) - 1)
let nok = nok + 1 + 0*h8_3
meas tran h8_4 find v(q4) at=99.950n
let nerr = nerr + abs((h8_4 gt vh) - 1)
let nok = nok + 1 + 0*h8_4
meas tran h8_5 find v(q5) at=99.950n
let nerr = nerr + abs((h8_5 gt vh) - 1)
let nok = nok + 1 + 0*h8_5
meas tran h8_6 find v(q6) at=99.950n
let nerr = nerr + abs((h8_6 gt vh) - 1)
let nok = nok + 1 + 0*h8_6
meas tran h8_7 find v(q7) at=99.950n
let nerr = nerr + abs((h8_7 gt vh) - 1)
let nok = nok + 1 + 0*h8_7
meas tran h8_8 find v(q8) at=99.950n
let nerr = nerr + abs((h8_8 gt vh) - 1)
let nok = nok + 1 + 0*h8_8
meas tran h8_9 find v(q9) at=99.950n
let nerr = nerr + abs((h8_9 gt vh) - 1)
let nok = nok + 1 + 0*h8_9
meas tran h8_10 find v(q10) at=99.950n
let nerr = nerr + abs((h8_10 gt vh) - 1)
let nok = nok + 1 + 0*h8_10
meas tran h8_11 find v(q11) at=99.950n
let nerr = nerr + abs((h8_11 gt vh) - 1)
let nok = nok + 1 + 0*h8_11
meas tran h8_12 find v(q12) at=99.950n
let nerr = nerr + abs((h8_12 gt vh) - 1)
let nok = nok + 1 + 0*h8_12
meas tran h8_13 find v(q13) at=99.950n
let nerr = nerr + abs((h8_13 gt vh) - 1)
let nok = nok + 1 + 0*h8_13
meas tran h8_14 find v(q14) at=99.950n
let nerr = nerr + abs((h8_14 gt vh) - 1)
let nok = nok + 1 + 0*h8_14
meas tran h8_15 find v(q15) at=99.950n
let nerr = nerr + abs((h8_15 gt vh) - 1)
let nok = nok + 1 + 0*h8_15
meas tran h10_0 find v(q0) at=119.950n
let nerr = nerr + abs((h10_0 gt vh) - 0)
let nok = nok + 1 + 0*h10_0
meas tran h10_1 find v(q1) at=119.950n
let nerr = nerr + abs((h10_1 gt vh) - 1)
let nok = nok + 1 + 0*h10_1
meas tran h10_2 find v(q2) at=119.950n
let nerr = nerr + abs((h10_2 gt vh) - 0)
let nok = nok + 1 + 0*h10_2
meas tran h10_3 find v(q3) at=119.950n
let nerr = nerr + abs((h10_3 gt vh) - 1)
let nok = nok + 1 + 0*h10_3
meas tran h10_4 find v(q4) at=119.950n
let nerr = nerr + abs((h10_4 gt vh) - 0)
let nok = nok + 1 + 0*h10_4
meas tran h10_5 find v(q5) at=119.950n
let nerr = nerr + abs((h10_5 gt vh) - 1)
let nok = nok + 1 + 0*h10_5
meas tran h10_6 find v(q6) at=119.950n
let nerr = nerr + abs((h10_6 gt vh) - 0)
let nok = nok + 1 + 0*h10_6
meas tran h10_7 find v(q7) at=119.950n
let nerr = nerr + abs((h10_7 gt vh) - 1)
let nok = nok + 1 + 0*h10_7
meas tran h10_8 find v(q8) at=119.950n
let nerr = nerr + abs((h10_8 gt vh) - 0)
let nok = nok + 1 + 0*h10_8
meas tran h10_9 find v(q9) at=119.950n
let nerr = nerr + abs((h10_9 gt vh) - 1)
let nok = nok + 1 + 0*h10_9
meas tran h10_10 find v(q10) at=119.950n
let nerr = nerr + abs((h10_10 gt vh) - 0)
let nok = nok + 1 + 0*h10_10
meas tran h10_11 find v(q11) at=119.950n
let nerr = nerr + abs((h10_11 gt vh) - 1)
let nok = nok + 1 + 0*h10_11
meas tran h10_12 find v(q12) at=119.950n
let nerr = nerr + abs((h10_12 gt vh) - 0)
let nok = nok + 1 + 0*h10_12
meas tran h10_13 find v(q13) at=119.950n
let nerr = nerr + abs((h10_13 gt vh) - 1)
let nok = nok + 1 + 0*h10_13
meas tran h10_14 find v(q14) at=119.950n
let nerr = nerr + abs((h10_14 gt vh) - 0)
let nok = nok + 1 + 0*h10_14
meas tran h10_15 find v(q15) at=119.950n
let nerr = nerr + abs((h10_15 gt vh) - 1)
let nok = nok + 1 + 0*h10_15
meas tran h12_0 find v(q0) at=139.950n
let nerr = nerr + abs((h12_0 gt vh) - 1)
let nok = nok + 1 + 0*h12_0
meas tran h12_1 find v(q1) at=139.950n
let nerr = nerr + abs((h12_1 gt vh) - 1)
let nok = nok + 1 + 0*h12_1
meas tran h12_2 find v(q2) at=139.950n
let nerr = nerr + abs((h12_2 gt vh) - 1)
let nok = nok + 1 + 0*h12_2
meas tran h12_3 find v(q3) at=139.950n
let nerr = nerr + abs((h12_3 gt vh) - 1)
let nok = nok + 1 + 0*h12_3
meas tran h12_4 find v(q4) at=139.950n
let nerr = nerr + abs((h12_4 gt vh) - 1)
let nok = nok + 1 + 0*h12_4
meas tran h12_5 find v(q5) at=139.950n
let nerr = nerr + abs((h12_5 gt vh) - 1)
let nok = nok + 1 + 0*h12_5
meas tran h12_6 find v(q6) at=139.950n
let nerr = nerr + abs((h12_6 gt vh) - 1)
let nok = nok + 1 + 0*h12_6
meas tran h12_7 find v(q7) at=139.950n
let nerr = nerr + abs((h12_7 gt vh) - 1)
let nok = nok + 1 + 0*h12_7
meas tran h12_8 find v(q8) at=139.950n
let nerr = nerr + abs((h12_8 gt vh) - 1)
let nok = nok + 1 + 0*h12_8
meas tran h12_9 find v(q9) at=139.950n
let nerr = nerr + abs((h12_9 gt vh) - 1)
let nok = nok + 1 + 0*h12_9
meas tran h12_10 find v(q10) at=139.950n
let nerr = nerr + abs((h12_10 gt vh) - 1)
let nok = nok + 1 + 0*h12_10
meas tran h12_11 find v(q11) at=139.950n
let nerr = nerr + abs((h12_11 gt vh) - 1)
let nok = nok + 1 + 0*h12_11
meas tran h12_12 find v(q12) at=139.950n
let nerr = nerr + abs((h12_12 gt vh) - 1)
let nok = nok + 1 + 0*h12_12
meas tran h12_13 find v(q13) at=139.950n
let nerr = nerr + abs((h12_13 gt vh) - 1)
let nok = nok + 1 + 0*h12_13
meas tran h12_14 find v(q14) at=139.950n
let nerr = nerr + abs((h12_14 gt vh) - 1)
let nok = nok + 1 + 0*h12_14
meas tran h12_15 find v(q15) at=139.950n
let nerr = nerr + abs((h12_15 gt vh) - 1)
let nok = nok + 1 + 0*h12_15
meas tran h13_0 find v(q0) at=149.950n
let nerr = nerr + abs((h13_0 gt vh) - 1)
let nok = nok + 1 + 0*h13_0
meas tran h13_1 find v(q1) at=149.950n
let nerr = nerr + abs((h13_1 gt vh) - 1)
let nok = nok + 1 + 0*h13_1
meas tran h13_2 find v(q2) at=149.950n
let nerr = nerr + abs((h13_2 gt vh) - 1)
let nok = nok + 1 + 0*h13_2
meas tran h13_3 find v(q3) at=149.950n
let nerr = nerr + abs((h13_3 gt vh) - 1)
let nok = nok + 1 + 0*h13_3
meas tran h13_4 find v(q4) at=149.950n
let nerr = nerr + abs((h13_4 gt vh) - 1)
let nok = nok + 1 + 0*h13_4
meas tran h13_5 find v(q5) at=149.950n
let nerr = nerr + abs((h13_5 gt vh) - 1)
let nok = nok + 1 + 0*h13_5
meas tran h13_6 find v(q6) at=149.950n
let nerr = nerr + abs((h13_6 gt vh) - 1)
let nok = nok + 1 + 0*h13_6
meas tran h13_7 find v(q7) at=149.950n
let nerr = nerr + abs((h13_7 gt vh) - 1)
let nok = nok + 1 + 0*h13_7
meas tran h13_8 find v(q8) at=149.950n
let nerr = nerr + abs((h13_8 gt vh) - 1)
let nok = nok + 1 + 0*h13_8
meas tran h13_9 find v(q9) at=149.950n
let nerr = nerr + abs((h13_9 gt vh) - 1)
let nok = nok + 1 + 0*h13_9
meas tran h13_10 find v(q10) at=149.950n
let nerr = nerr + abs((h13_10 gt vh) - 1)
let nok = nok + 1 + 0*h13_10
meas tran h13_11 find v(q11) at=149.950n
let nerr = nerr + abs((h13_11 gt vh) - 1)
let nok = nok + 1 + 0*h13_11
meas tran h13_12 find v(q12) at=149.950n
let nerr = nerr + abs((h13_12 gt vh) - 1)
let nok = nok + 1 + 0*h13_12
meas tran h13_13 find v(q13) at=149.950n
let nerr = nerr + abs((h13_13 gt vh) - 1)
let nok = nok + 1 + 0*h13_13
meas tran h13_14 find v(q14) at=149.950n
let nerr = nerr + abs((h13_14 gt vh) - 1)
let nok = nok + 1 + 0*h13_14
meas tran h13_15 find v(q15) at=149.950n
let nerr = nerr + abs((h13_15 gt vh) - 1)
let nok = nok + 1 + 0*h13_15
let q_hold_errors = nerr + (112 - nok)
print q_hold_errors
.endc
.end
