standby: supply current with CLK stopped low, by block group (typed out by benches/gen_benches.py)
* cells and latches start from .ic, every other node from 0 V (uic)
.option klu bypass=1
.include $ROOT/cells/nailrf_split.sp
.include $ROOT/cells/nailrf_wires.sp

* supply
Vdd VDD 0 {vdd}

* CLK held low through 50 ohm, every other input through its source resistance
RCLK CLK 0 50
RRE RE 0 1k
RRA0 RA0 0 1k
RRA1 RA1 0 1k
RRA2 RA2 0 1k
RRA3 RA3 0 1k
RWE WE 0 1k
RWA0 WA0 0 1k
RWA1 WA1 0 1k
RWA2 WA2 0 1k
RWA3 WA3 0 1k
RD0 D0 0 1k
RD1 D1 0 1k
RD2 D2 0 1k
RD3 D3 0 1k
RD4 D4 0 1k
RD5 D5 0 1k
RD6 D6 0 1k
RD7 D7 0 1k
RD8 D8 0 1k
RD9 D9 0 1k
RD10 D10 0 1k
RD11 D11 0 1k
RD12 D12 0 1k
RD13 D13 0 1k
RD14 D14 0 1k
RD15 D15 0 1k

* macro, each block group's supply through its own ammeter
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
.ic v(xdut.xreg_re.s1)={vdd} v(xdut.xreg_re.sfb)={vdd}
.ic v(xdut.xreg_we.s1)={vdd} v(xdut.xreg_we.sfb)={vdd}
.ic v(xdut.xreg_ra0.s1)={vdd} v(xdut.xreg_ra0.sfb)={vdd}
.ic v(xdut.xreg_ra1.s1)={vdd} v(xdut.xreg_ra1.sfb)={vdd}
.ic v(xdut.xreg_ra2.s1)={vdd} v(xdut.xreg_ra2.sfb)={vdd}
.ic v(xdut.xreg_ra3.s1)={vdd} v(xdut.xreg_ra3.sfb)={vdd}
.ic v(xdut.xreg_wa0.s1)={vdd} v(xdut.xreg_wa0.sfb)={vdd}
.ic v(xdut.xreg_wa1.s1)={vdd} v(xdut.xreg_wa1.sfb)={vdd}
.ic v(xdut.xreg_wa2.s1)={vdd} v(xdut.xreg_wa2.sfb)={vdd}
.ic v(xdut.xreg_wa3.s1)={vdd} v(xdut.xreg_wa3.sfb)={vdd}
.ic v(xdut.xdin0.xreg.s1)={vdd} v(xdut.xdin0.xreg.sfb)={vdd}
.ic v(xdut.xdin1.xreg.s1)={vdd} v(xdut.xdin1.xreg.sfb)={vdd}
.ic v(xdut.xdin2.xreg.s1)={vdd} v(xdut.xdin2.xreg.sfb)={vdd}
.ic v(xdut.xdin3.xreg.s1)={vdd} v(xdut.xdin3.xreg.sfb)={vdd}
.ic v(xdut.xdin4.xreg.s1)={vdd} v(xdut.xdin4.xreg.sfb)={vdd}
.ic v(xdut.xdin5.xreg.s1)={vdd} v(xdut.xdin5.xreg.sfb)={vdd}
.ic v(xdut.xdin6.xreg.s1)={vdd} v(xdut.xdin6.xreg.sfb)={vdd}
.ic v(xdut.xdin7.xreg.s1)={vdd} v(xdut.xdin7.xreg.sfb)={vdd}
.ic v(xdut.xdin8.xreg.s1)={vdd} v(xdut.xdin8.xreg.sfb)={vdd}
.ic v(xdut.xdin9.xreg.s1)={vdd} v(xdut.xdin9.xreg.sfb)={vdd}
.ic v(xdut.xdin10.xreg.s1)={vdd} v(xdut.xdin10.xreg.sfb)={vdd}
.ic v(xdut.xdin11.xreg.s1)={vdd} v(xdut.xdin11.xreg.sfb)={vdd}
.ic v(xdut.xdin12.xreg.s1)={vdd} v(xdut.xdin12.xreg.sfb)={vdd}
.ic v(xdut.xdin13.xreg.s1)={vdd} v(xdut.xdin13.xreg.sfb)={vdd}
.ic v(xdut.xdin14.xreg.s1)={vdd} v(xdut.xdin14.xreg.sfb)={vdd}
.ic v(xdut.xdin15.xreg.s1)={vdd} v(xdut.xdin15.xreg.sfb)={vdd}
.ic v(xdut.xdo0.qb)={vdd} v(xdut.xdo0.xb)=0 v(q0)=0
.ic v(xdut.xdo1.qb)={vdd} v(xdut.xdo1.xb)=0 v(q1)=0
.ic v(xdut.xdo2.qb)={vdd} v(xdut.xdo2.xb)=0 v(q2)=0
.ic v(xdut.xdo3.qb)={vdd} v(xdut.xdo3.xb)=0 v(q3)=0
.ic v(xdut.xdo4.qb)={vdd} v(xdut.xdo4.xb)=0 v(q4)=0
.ic v(xdut.xdo5.qb)={vdd} v(xdut.xdo5.xb)=0 v(q5)=0
.ic v(xdut.xdo6.qb)={vdd} v(xdut.xdo6.xb)=0 v(q6)=0
.ic v(xdut.xdo7.qb)={vdd} v(xdut.xdo7.xb)=0 v(q7)=0
.ic v(xdut.xdo8.qb)={vdd} v(xdut.xdo8.xb)=0 v(q8)=0
.ic v(xdut.xdo9.qb)={vdd} v(xdut.xdo9.xb)=0 v(q9)=0
.ic v(xdut.xdo10.qb)={vdd} v(xdut.xdo10.xb)=0 v(q10)=0
.ic v(xdut.xdo11.qb)={vdd} v(xdut.xdo11.xb)=0 v(q11)=0
.ic v(xdut.xdo12.qb)={vdd} v(xdut.xdo12.xb)=0 v(q12)=0
.ic v(xdut.xdo13.qb)={vdd} v(xdut.xdo13.xb)=0 v(q13)=0
.ic v(xdut.xdo14.qb)={vdd} v(xdut.xdo14.xb)=0 v(q14)=0
.ic v(xdut.xdo15.qb)={vdd} v(xdut.xdo15.xb)=0 v(q15)=0

* standby_ua: the supply current averaged over the last window, after settling;
* standby_drift_pct: its change from the window before; standby_GROUP_ua: each
* group's share, standby_column_ua the columns' share a column
.save i(vdd) i(vsup_registers) i(vsup_din) i(vsup_ctrl) i(vsup_predec) i(vsup_rowdrv) i(vsup_columns) i(vsup_dout)
.tran 1n 400n uic
.control
run
meas tran iearly avg i(vdd) from=200n to=300n
meas tran ilate avg i(vdd) from=300n to=400n
let standby_ua = -ilate*1e6
let standby_drift_pct = (ilate - iearly)/ilate*100
print standby_ua standby_drift_pct
let ngroups = 0
meas tran i_registers avg i(vsup_registers) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_registers
meas tran i_din avg i(vsup_din) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_din
meas tran i_ctrl avg i(vsup_ctrl) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_ctrl
meas tran i_predec avg i(vsup_predec) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_predec
meas tran i_rowdrv avg i(vsup_rowdrv) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_rowdrv
meas tran i_columns avg i(vsup_columns) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_columns
meas tran i_dout avg i(vsup_dout) from=300n to=400n
let ngroups = ngroups + 1 + 0*i_dout
if ngroups = 7
  let standby_registers_ua = i_registers*1e6
  let standby_din_ua = i_din*1e6
  let standby_ctrl_ua = i_ctrl*1e6
  let standby_predec_ua = i_predec*1e6
  let standby_rowdrv_ua = i_rowdrv*1e6
  let standby_columns_ua = i_columns*1e6
  let standby_dout_ua = i_dout*1e6
  let standby_column_ua = i_columns*1e6/16
  print standby_registers_ua standby_din_ua standby_ctrl_ua standby_predec_ua standby_rowdrv_ua standby_columns_ua standby_dout_ua standby_column_ua
else
  echo standby: no split printed as the supply current of a block group is missing
end
.endc
.end
