bist_spice: March C- self-test through d_cosim on the transistor macro at 100 MHz (typed out by benches/gen_bist_spice.py)
* cells start from .ic (the inverse of the first write), every other node from 0 V (uic)
.option klu bypass=1
.include $ROOT/cells/nailrf.sp
.include $ROOT/cells/nailrf_wires.sp

* supply
Vdd VDD 0 {vdd}

* clock through 50 ohm, shared by the macro and the self-test; first rise after 10 ns of
* precharge from power-up
VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 4.900n 10.000n)
RCLK clk_src CLK 50

* tester pins: reset released after the first CLK rise, TEST_EN raised after the second
VRST rst_src 0 pwl(0 0 11.000n 0 11.100n {vdd})
VTEN ten_src 0 pwl(0 0 21.000n 0 21.100n {vdd})

* into the self-test at VDD/2; the user's port is held low
aclk [CLK rst_src ten_src] [d_clk d_rst_n d_test_en] to_logic
auser [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_re_i d_ra_i3 d_ra_i2 d_ra_i1 d_ra_i0 d_we_i d_wa_i3 d_wa_i2 d_wa_i1 d_wa_i0 d_d_i15 d_d_i14
+ d_d_i13 d_d_i12 d_d_i11 d_d_i10 d_d_i9 d_d_i8 d_d_i7 d_d_i6 d_d_i5 d_d_i4 d_d_i3 d_d_i2 d_d_i1
+ d_d_i0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Q read back, unknown between 30 and 70 % of VDD
aq [Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] q_to_logic
.model q_to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

* the self-test in Icarus; outputs 150 ps after its CLK rise, as the other macro benches launch
abist [d_clk d_rst_n d_test_en d_re_i d_ra_i3 d_ra_i2 d_ra_i1 d_ra_i0 d_we_i d_wa_i3 d_wa_i2 d_wa_i1
+ d_wa_i0 d_d_i15 d_d_i14 d_d_i13 d_d_i12 d_d_i11 d_d_i10 d_d_i9 d_d_i8 d_d_i7 d_d_i6 d_d_i5 d_d_i4
+ d_d_i3 d_d_i2 d_d_i1 d_d_i0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0]
+ [d_re d_ra3 d_ra2 d_ra1 d_ra0 d_we d_wa3 d_wa2 d_wa1 d_wa0 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10
+ d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_done d_fail d_fail_addr3 d_fail_addr2
+ d_fail_addr1 d_fail_addr0 d_fail_bit3 d_fail_bit2 d_fail_bit1 d_fail_bit0] bist
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist/nailrf_bist.vvp"] delay=150p

* to the macro's inputs: 100 ps edges through 1k
adrive [d_re d_ra0 d_ra1 d_ra2 d_ra3 d_we d_wa0 d_wa1 d_wa2 d_wa3 d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6
+ d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15]
+ [re_src ra0_src ra1_src ra2_src ra3_src we_src wa0_src wa1_src wa2_src wa3_src d0_src d1_src
+ d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src
+ d15_src] to_pin
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
RRE re_src RE 1k
RRA0 ra0_src RA0 1k
RRA1 ra1_src RA1 1k
RRA2 ra2_src RA2 1k
RRA3 ra3_src RA3 1k
RWE we_src WE 1k
RWA0 wa0_src WA0 1k
RWA1 wa1_src WA1 1k
RWA2 wa2_src WA2 1k
RWA3 wa3_src WA3 1k
RD0 d0_src D0 1k
RD1 d1_src D1 1k
RD2 d2_src D2 1k
RD3 d3_src D3 1k
RD4 d4_src D4 1k
RD5 d5_src D5 1k
RD6 d6_src D6 1k
RD7 d7_src D7 1k
RD8 d8_src D8 1k
RD9 d9_src D9 1k
RD10 d10_src D10 1k
RD11 d11_src D11 1k
RD12 d12_src D12 1k
RD13 d13_src D13 1k
RD14 d14_src D14 1k
RD15 d15_src D15 1k

* status outputs, for the measures
astatus [d_done d_fail d_fail_addr3 d_fail_addr2 d_fail_addr1 d_fail_addr0 d_fail_bit3 d_fail_bit2
+ d_fail_bit1 d_fail_bit0]
+ [s_done s_fail s_fail_addr3 s_fail_addr2 s_fail_addr1 s_fail_addr0 s_fail_bit3 s_fail_bit2
+ s_fail_bit1 s_fail_bit0] to_pin

* macro, each Q loaded as a kit flip-flop D pin plus 5 fF (6.7f); the cells hold
* the inverse of the checkerboard that the first write puts in them
XDUT CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 nailrf
* straps between the blocks
XWIRES CLK xdut.WDEN xdut.PREW_B xdut.REN xdut.WEN xdut.PRE xdut.PRE_B xdut.SE_B xdut.PREX_B xdut.LAT xdut.RP0_0 xdut.RP0_1 xdut.RP0_2 xdut.RP0_3 xdut.RP1_0 xdut.RP1_1 xdut.RP1_2 xdut.RP1_3 xdut.WP0_0 xdut.WP0_1 xdut.WP0_2 xdut.WP0_3 xdut.WP1_0 xdut.WP1_1 xdut.WP1_2 xdut.WP1_3 xdut.X0 xdut.X1 xdut.X2 xdut.X3 xdut.X4 xdut.X5 xdut.X6 xdut.X7 xdut.X8 xdut.X9 xdut.X10 xdut.X11 xdut.X12 xdut.X13 xdut.X14 xdut.X15 xdut.RBL0 xdut.RBL1 xdut.RBL2 xdut.RBL3 xdut.RBL4 xdut.RBL5 xdut.RBL6 xdut.RBL7 xdut.RBL8 xdut.RBL9 xdut.RBL10 xdut.RBL11 xdut.RBL12 xdut.RBL13 xdut.RBL14 xdut.RBL15 0 nailrf_wires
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
.ic v(xdut.xcol0.q1)=0 v(xdut.xcol0.qb1)={vdd}
.ic v(xdut.xcol1.q1)={vdd} v(xdut.xcol1.qb1)=0
.ic v(xdut.xcol2.q1)=0 v(xdut.xcol2.qb1)={vdd}
.ic v(xdut.xcol3.q1)={vdd} v(xdut.xcol3.qb1)=0
.ic v(xdut.xcol4.q1)=0 v(xdut.xcol4.qb1)={vdd}
.ic v(xdut.xcol5.q1)={vdd} v(xdut.xcol5.qb1)=0
.ic v(xdut.xcol6.q1)=0 v(xdut.xcol6.qb1)={vdd}
.ic v(xdut.xcol7.q1)={vdd} v(xdut.xcol7.qb1)=0
.ic v(xdut.xcol8.q1)=0 v(xdut.xcol8.qb1)={vdd}
.ic v(xdut.xcol9.q1)={vdd} v(xdut.xcol9.qb1)=0
.ic v(xdut.xcol10.q1)=0 v(xdut.xcol10.qb1)={vdd}
.ic v(xdut.xcol11.q1)={vdd} v(xdut.xcol11.qb1)=0
.ic v(xdut.xcol12.q1)=0 v(xdut.xcol12.qb1)={vdd}
.ic v(xdut.xcol13.q1)={vdd} v(xdut.xcol13.qb1)=0
.ic v(xdut.xcol14.q1)=0 v(xdut.xcol14.qb1)={vdd}
.ic v(xdut.xcol15.q1)={vdd} v(xdut.xcol15.qb1)=0
.ic v(xdut.xcol0.q2)={vdd} v(xdut.xcol0.qb2)=0
.ic v(xdut.xcol1.q2)=0 v(xdut.xcol1.qb2)={vdd}
.ic v(xdut.xcol2.q2)={vdd} v(xdut.xcol2.qb2)=0
.ic v(xdut.xcol3.q2)=0 v(xdut.xcol3.qb2)={vdd}
.ic v(xdut.xcol4.q2)={vdd} v(xdut.xcol4.qb2)=0
.ic v(xdut.xcol5.q2)=0 v(xdut.xcol5.qb2)={vdd}
.ic v(xdut.xcol6.q2)={vdd} v(xdut.xcol6.qb2)=0
.ic v(xdut.xcol7.q2)=0 v(xdut.xcol7.qb2)={vdd}
.ic v(xdut.xcol8.q2)={vdd} v(xdut.xcol8.qb2)=0
.ic v(xdut.xcol9.q2)=0 v(xdut.xcol9.qb2)={vdd}
.ic v(xdut.xcol10.q2)={vdd} v(xdut.xcol10.qb2)=0
.ic v(xdut.xcol11.q2)=0 v(xdut.xcol11.qb2)={vdd}
.ic v(xdut.xcol12.q2)={vdd} v(xdut.xcol12.qb2)=0
.ic v(xdut.xcol13.q2)=0 v(xdut.xcol13.qb2)={vdd}
.ic v(xdut.xcol14.q2)={vdd} v(xdut.xcol14.qb2)=0
.ic v(xdut.xcol15.q2)=0 v(xdut.xcol15.qb2)={vdd}
.ic v(xdut.xcol0.q3)=0 v(xdut.xcol0.qb3)={vdd}
.ic v(xdut.xcol1.q3)={vdd} v(xdut.xcol1.qb3)=0
.ic v(xdut.xcol2.q3)=0 v(xdut.xcol2.qb3)={vdd}
.ic v(xdut.xcol3.q3)={vdd} v(xdut.xcol3.qb3)=0
.ic v(xdut.xcol4.q3)=0 v(xdut.xcol4.qb3)={vdd}
.ic v(xdut.xcol5.q3)={vdd} v(xdut.xcol5.qb3)=0
.ic v(xdut.xcol6.q3)=0 v(xdut.xcol6.qb3)={vdd}
.ic v(xdut.xcol7.q3)={vdd} v(xdut.xcol7.qb3)=0
.ic v(xdut.xcol8.q3)=0 v(xdut.xcol8.qb3)={vdd}
.ic v(xdut.xcol9.q3)={vdd} v(xdut.xcol9.qb3)=0
.ic v(xdut.xcol10.q3)=0 v(xdut.xcol10.qb3)={vdd}
.ic v(xdut.xcol11.q3)={vdd} v(xdut.xcol11.qb3)=0
.ic v(xdut.xcol12.q3)=0 v(xdut.xcol12.qb3)={vdd}
.ic v(xdut.xcol13.q3)={vdd} v(xdut.xcol13.qb3)=0
.ic v(xdut.xcol14.q3)=0 v(xdut.xcol14.qb3)={vdd}
.ic v(xdut.xcol15.q3)={vdd} v(xdut.xcol15.qb3)=0
.ic v(xdut.xcol0.q4)={vdd} v(xdut.xcol0.qb4)=0
.ic v(xdut.xcol1.q4)=0 v(xdut.xcol1.qb4)={vdd}
.ic v(xdut.xcol2.q4)={vdd} v(xdut.xcol2.qb4)=0
.ic v(xdut.xcol3.q4)=0 v(xdut.xcol3.qb4)={vdd}
.ic v(xdut.xcol4.q4)={vdd} v(xdut.xcol4.qb4)=0
.ic v(xdut.xcol5.q4)=0 v(xdut.xcol5.qb4)={vdd}
.ic v(xdut.xcol6.q4)={vdd} v(xdut.xcol6.qb4)=0
.ic v(xdut.xcol7.q4)=0 v(xdut.xcol7.qb4)={vdd}
.ic v(xdut.xcol8.q4)={vdd} v(xdut.xcol8.qb4)=0
.ic v(xdut.xcol9.q4)=0 v(xdut.xcol9.qb4)={vdd}
.ic v(xdut.xcol10.q4)={vdd} v(xdut.xcol10.qb4)=0
.ic v(xdut.xcol11.q4)=0 v(xdut.xcol11.qb4)={vdd}
.ic v(xdut.xcol12.q4)={vdd} v(xdut.xcol12.qb4)=0
.ic v(xdut.xcol13.q4)=0 v(xdut.xcol13.qb4)={vdd}
.ic v(xdut.xcol14.q4)={vdd} v(xdut.xcol14.qb4)=0
.ic v(xdut.xcol15.q4)=0 v(xdut.xcol15.qb4)={vdd}
.ic v(xdut.xcol0.q5)=0 v(xdut.xcol0.qb5)={vdd}
.ic v(xdut.xcol1.q5)={vdd} v(xdut.xcol1.qb5)=0
.ic v(xdut.xcol2.q5)=0 v(xdut.xcol2.qb5)={vdd}
.ic v(xdut.xcol3.q5)={vdd} v(xdut.xcol3.qb5)=0
.ic v(xdut.xcol4.q5)=0 v(xdut.xcol4.qb5)={vdd}
.ic v(xdut.xcol5.q5)={vdd} v(xdut.xcol5.qb5)=0
.ic v(xdut.xcol6.q5)=0 v(xdut.xcol6.qb5)={vdd}
.ic v(xdut.xcol7.q5)={vdd} v(xdut.xcol7.qb5)=0
.ic v(xdut.xcol8.q5)=0 v(xdut.xcol8.qb5)={vdd}
.ic v(xdut.xcol9.q5)={vdd} v(xdut.xcol9.qb5)=0
.ic v(xdut.xcol10.q5)=0 v(xdut.xcol10.qb5)={vdd}
.ic v(xdut.xcol11.q5)={vdd} v(xdut.xcol11.qb5)=0
.ic v(xdut.xcol12.q5)=0 v(xdut.xcol12.qb5)={vdd}
.ic v(xdut.xcol13.q5)={vdd} v(xdut.xcol13.qb5)=0
.ic v(xdut.xcol14.q5)=0 v(xdut.xcol14.qb5)={vdd}
.ic v(xdut.xcol15.q5)={vdd} v(xdut.xcol15.qb5)=0
.ic v(xdut.xcol0.q6)={vdd} v(xdut.xcol0.qb6)=0
.ic v(xdut.xcol1.q6)=0 v(xdut.xcol1.qb6)={vdd}
.ic v(xdut.xcol2.q6)={vdd} v(xdut.xcol2.qb6)=0
.ic v(xdut.xcol3.q6)=0 v(xdut.xcol3.qb6)={vdd}
.ic v(xdut.xcol4.q6)={vdd} v(xdut.xcol4.qb6)=0
.ic v(xdut.xcol5.q6)=0 v(xdut.xcol5.qb6)={vdd}
.ic v(xdut.xcol6.q6)={vdd} v(xdut.xcol6.qb6)=0
.ic v(xdut.xcol7.q6)=0 v(xdut.xcol7.qb6)={vdd}
.ic v(xdut.xcol8.q6)={vdd} v(xdut.xcol8.qb6)=0
.ic v(xdut.xcol9.q6)=0 v(xdut.xcol9.qb6)={vdd}
.ic v(xdut.xcol10.q6)={vdd} v(xdut.xcol10.qb6)=0
.ic v(xdut.xcol11.q6)=0 v(xdut.xcol11.qb6)={vdd}
.ic v(xdut.xcol12.q6)={vdd} v(xdut.xcol12.qb6)=0
.ic v(xdut.xcol13.q6)=0 v(xdut.xcol13.qb6)={vdd}
.ic v(xdut.xcol14.q6)={vdd} v(xdut.xcol14.qb6)=0
.ic v(xdut.xcol15.q6)=0 v(xdut.xcol15.qb6)={vdd}
.ic v(xdut.xcol0.q7)=0 v(xdut.xcol0.qb7)={vdd}
.ic v(xdut.xcol1.q7)={vdd} v(xdut.xcol1.qb7)=0
.ic v(xdut.xcol2.q7)=0 v(xdut.xcol2.qb7)={vdd}
.ic v(xdut.xcol3.q7)={vdd} v(xdut.xcol3.qb7)=0
.ic v(xdut.xcol4.q7)=0 v(xdut.xcol4.qb7)={vdd}
.ic v(xdut.xcol5.q7)={vdd} v(xdut.xcol5.qb7)=0
.ic v(xdut.xcol6.q7)=0 v(xdut.xcol6.qb7)={vdd}
.ic v(xdut.xcol7.q7)={vdd} v(xdut.xcol7.qb7)=0
.ic v(xdut.xcol8.q7)=0 v(xdut.xcol8.qb7)={vdd}
.ic v(xdut.xcol9.q7)={vdd} v(xdut.xcol9.qb7)=0
.ic v(xdut.xcol10.q7)=0 v(xdut.xcol10.qb7)={vdd}
.ic v(xdut.xcol11.q7)={vdd} v(xdut.xcol11.qb7)=0
.ic v(xdut.xcol12.q7)=0 v(xdut.xcol12.qb7)={vdd}
.ic v(xdut.xcol13.q7)={vdd} v(xdut.xcol13.qb7)=0
.ic v(xdut.xcol14.q7)=0 v(xdut.xcol14.qb7)={vdd}
.ic v(xdut.xcol15.q7)={vdd} v(xdut.xcol15.qb7)=0
.ic v(xdut.xcol0.q8)={vdd} v(xdut.xcol0.qb8)=0
.ic v(xdut.xcol1.q8)=0 v(xdut.xcol1.qb8)={vdd}
.ic v(xdut.xcol2.q8)={vdd} v(xdut.xcol2.qb8)=0
.ic v(xdut.xcol3.q8)=0 v(xdut.xcol3.qb8)={vdd}
.ic v(xdut.xcol4.q8)={vdd} v(xdut.xcol4.qb8)=0
.ic v(xdut.xcol5.q8)=0 v(xdut.xcol5.qb8)={vdd}
.ic v(xdut.xcol6.q8)={vdd} v(xdut.xcol6.qb8)=0
.ic v(xdut.xcol7.q8)=0 v(xdut.xcol7.qb8)={vdd}
.ic v(xdut.xcol8.q8)={vdd} v(xdut.xcol8.qb8)=0
.ic v(xdut.xcol9.q8)=0 v(xdut.xcol9.qb8)={vdd}
.ic v(xdut.xcol10.q8)={vdd} v(xdut.xcol10.qb8)=0
.ic v(xdut.xcol11.q8)=0 v(xdut.xcol11.qb8)={vdd}
.ic v(xdut.xcol12.q8)={vdd} v(xdut.xcol12.qb8)=0
.ic v(xdut.xcol13.q8)=0 v(xdut.xcol13.qb8)={vdd}
.ic v(xdut.xcol14.q8)={vdd} v(xdut.xcol14.qb8)=0
.ic v(xdut.xcol15.q8)=0 v(xdut.xcol15.qb8)={vdd}
.ic v(xdut.xcol0.q9)=0 v(xdut.xcol0.qb9)={vdd}
.ic v(xdut.xcol1.q9)={vdd} v(xdut.xcol1.qb9)=0
.ic v(xdut.xcol2.q9)=0 v(xdut.xcol2.qb9)={vdd}
.ic v(xdut.xcol3.q9)={vdd} v(xdut.xcol3.qb9)=0
.ic v(xdut.xcol4.q9)=0 v(xdut.xcol4.qb9)={vdd}
.ic v(xdut.xcol5.q9)={vdd} v(xdut.xcol5.qb9)=0
.ic v(xdut.xcol6.q9)=0 v(xdut.xcol6.qb9)={vdd}
.ic v(xdut.xcol7.q9)={vdd} v(xdut.xcol7.qb9)=0
.ic v(xdut.xcol8.q9)=0 v(xdut.xcol8.qb9)={vdd}
.ic v(xdut.xcol9.q9)={vdd} v(xdut.xcol9.qb9)=0
.ic v(xdut.xcol10.q9)=0 v(xdut.xcol10.qb9)={vdd}
.ic v(xdut.xcol11.q9)={vdd} v(xdut.xcol11.qb9)=0
.ic v(xdut.xcol12.q9)=0 v(xdut.xcol12.qb9)={vdd}
.ic v(xdut.xcol13.q9)={vdd} v(xdut.xcol13.qb9)=0
.ic v(xdut.xcol14.q9)=0 v(xdut.xcol14.qb9)={vdd}
.ic v(xdut.xcol15.q9)={vdd} v(xdut.xcol15.qb9)=0
.ic v(xdut.xcol0.q10)={vdd} v(xdut.xcol0.qb10)=0
.ic v(xdut.xcol1.q10)=0 v(xdut.xcol1.qb10)={vdd}
.ic v(xdut.xcol2.q10)={vdd} v(xdut.xcol2.qb10)=0
.ic v(xdut.xcol3.q10)=0 v(xdut.xcol3.qb10)={vdd}
.ic v(xdut.xcol4.q10)={vdd} v(xdut.xcol4.qb10)=0
.ic v(xdut.xcol5.q10)=0 v(xdut.xcol5.qb10)={vdd}
.ic v(xdut.xcol6.q10)={vdd} v(xdut.xcol6.qb10)=0
.ic v(xdut.xcol7.q10)=0 v(xdut.xcol7.qb10)={vdd}
.ic v(xdut.xcol8.q10)={vdd} v(xdut.xcol8.qb10)=0
.ic v(xdut.xcol9.q10)=0 v(xdut.xcol9.qb10)={vdd}
.ic v(xdut.xcol10.q10)={vdd} v(xdut.xcol10.qb10)=0
.ic v(xdut.xcol11.q10)=0 v(xdut.xcol11.qb10)={vdd}
.ic v(xdut.xcol12.q10)={vdd} v(xdut.xcol12.qb10)=0
.ic v(xdut.xcol13.q10)=0 v(xdut.xcol13.qb10)={vdd}
.ic v(xdut.xcol14.q10)={vdd} v(xdut.xcol14.qb10)=0
.ic v(xdut.xcol15.q10)=0 v(xdut.xcol15.qb10)={vdd}
.ic v(xdut.xcol0.q11)=0 v(xdut.xcol0.qb11)={vdd}
.ic v(xdut.xcol1.q11)={vdd} v(xdut.xcol1.qb11)=0
.ic v(xdut.xcol2.q11)=0 v(xdut.xcol2.qb11)={vdd}
.ic v(xdut.xcol3.q11)={vdd} v(xdut.xcol3.qb11)=0
.ic v(xdut.xcol4.q11)=0 v(xdut.xcol4.qb11)={vdd}
.ic v(xdut.xcol5.q11)={vdd} v(xdut.xcol5.qb11)=0
.ic v(xdut.xcol6.q11)=0 v(xdut.xcol6.qb11)={vdd}
.ic v(xdut.xcol7.q11)={vdd} v(xdut.xcol7.qb11)=0
.ic v(xdut.xcol8.q11)=0 v(xdut.xcol8.qb11)={vdd}
.ic v(xdut.xcol9.q11)={vdd} v(xdut.xcol9.qb11)=0
.ic v(xdut.xcol10.q11)=0 v(xdut.xcol10.qb11)={vdd}
.ic v(xdut.xcol11.q11)={vdd} v(xdut.xcol11.qb11)=0
.ic v(xdut.xcol12.q11)=0 v(xdut.xcol12.qb11)={vdd}
.ic v(xdut.xcol13.q11)={vdd} v(xdut.xcol13.qb11)=0
.ic v(xdut.xcol14.q11)=0 v(xdut.xcol14.qb11)={vdd}
.ic v(xdut.xcol15.q11)={vdd} v(xdut.xcol15.qb11)=0
.ic v(xdut.xcol0.q12)={vdd} v(xdut.xcol0.qb12)=0
.ic v(xdut.xcol1.q12)=0 v(xdut.xcol1.qb12)={vdd}
.ic v(xdut.xcol2.q12)={vdd} v(xdut.xcol2.qb12)=0
.ic v(xdut.xcol3.q12)=0 v(xdut.xcol3.qb12)={vdd}
.ic v(xdut.xcol4.q12)={vdd} v(xdut.xcol4.qb12)=0
.ic v(xdut.xcol5.q12)=0 v(xdut.xcol5.qb12)={vdd}
.ic v(xdut.xcol6.q12)={vdd} v(xdut.xcol6.qb12)=0
.ic v(xdut.xcol7.q12)=0 v(xdut.xcol7.qb12)={vdd}
.ic v(xdut.xcol8.q12)={vdd} v(xdut.xcol8.qb12)=0
.ic v(xdut.xcol9.q12)=0 v(xdut.xcol9.qb12)={vdd}
.ic v(xdut.xcol10.q12)={vdd} v(xdut.xcol10.qb12)=0
.ic v(xdut.xcol11.q12)=0 v(xdut.xcol11.qb12)={vdd}
.ic v(xdut.xcol12.q12)={vdd} v(xdut.xcol12.qb12)=0
.ic v(xdut.xcol13.q12)=0 v(xdut.xcol13.qb12)={vdd}
.ic v(xdut.xcol14.q12)={vdd} v(xdut.xcol14.qb12)=0
.ic v(xdut.xcol15.q12)=0 v(xdut.xcol15.qb12)={vdd}
.ic v(xdut.xcol0.q13)=0 v(xdut.xcol0.qb13)={vdd}
.ic v(xdut.xcol1.q13)={vdd} v(xdut.xcol1.qb13)=0
.ic v(xdut.xcol2.q13)=0 v(xdut.xcol2.qb13)={vdd}
.ic v(xdut.xcol3.q13)={vdd} v(xdut.xcol3.qb13)=0
.ic v(xdut.xcol4.q13)=0 v(xdut.xcol4.qb13)={vdd}
.ic v(xdut.xcol5.q13)={vdd} v(xdut.xcol5.qb13)=0
.ic v(xdut.xcol6.q13)=0 v(xdut.xcol6.qb13)={vdd}
.ic v(xdut.xcol7.q13)={vdd} v(xdut.xcol7.qb13)=0
.ic v(xdut.xcol8.q13)=0 v(xdut.xcol8.qb13)={vdd}
.ic v(xdut.xcol9.q13)={vdd} v(xdut.xcol9.qb13)=0
.ic v(xdut.xcol10.q13)=0 v(xdut.xcol10.qb13)={vdd}
.ic v(xdut.xcol11.q13)={vdd} v(xdut.xcol11.qb13)=0
.ic v(xdut.xcol12.q13)=0 v(xdut.xcol12.qb13)={vdd}
.ic v(xdut.xcol13.q13)={vdd} v(xdut.xcol13.qb13)=0
.ic v(xdut.xcol14.q13)=0 v(xdut.xcol14.qb13)={vdd}
.ic v(xdut.xcol15.q13)={vdd} v(xdut.xcol15.qb13)=0
.ic v(xdut.xcol0.q14)={vdd} v(xdut.xcol0.qb14)=0
.ic v(xdut.xcol1.q14)=0 v(xdut.xcol1.qb14)={vdd}
.ic v(xdut.xcol2.q14)={vdd} v(xdut.xcol2.qb14)=0
.ic v(xdut.xcol3.q14)=0 v(xdut.xcol3.qb14)={vdd}
.ic v(xdut.xcol4.q14)={vdd} v(xdut.xcol4.qb14)=0
.ic v(xdut.xcol5.q14)=0 v(xdut.xcol5.qb14)={vdd}
.ic v(xdut.xcol6.q14)={vdd} v(xdut.xcol6.qb14)=0
.ic v(xdut.xcol7.q14)=0 v(xdut.xcol7.qb14)={vdd}
.ic v(xdut.xcol8.q14)={vdd} v(xdut.xcol8.qb14)=0
.ic v(xdut.xcol9.q14)=0 v(xdut.xcol9.qb14)={vdd}
.ic v(xdut.xcol10.q14)={vdd} v(xdut.xcol10.qb14)=0
.ic v(xdut.xcol11.q14)=0 v(xdut.xcol11.qb14)={vdd}
.ic v(xdut.xcol12.q14)={vdd} v(xdut.xcol12.qb14)=0
.ic v(xdut.xcol13.q14)=0 v(xdut.xcol13.qb14)={vdd}
.ic v(xdut.xcol14.q14)={vdd} v(xdut.xcol14.qb14)=0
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

* done, fail, fail_addr, fail_bit: the status at the end of the run; done_ns: DONE's rise
.save v(s_done) v(s_fail) v(s_fail_addr3) v(s_fail_addr2) v(s_fail_addr1) v(s_fail_addr0) v(s_fail_bit3) v(s_fail_bit2) v(s_fail_bit1) v(s_fail_bit0) v(vdd)
.tran 100p 1710.000n uic
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran e_done find v(s_done) at=1709.500n
meas tran e_fail find v(s_fail) at=1709.500n
meas tran e_fail_addr3 find v(s_fail_addr3) at=1709.500n
meas tran e_fail_addr2 find v(s_fail_addr2) at=1709.500n
meas tran e_fail_addr1 find v(s_fail_addr1) at=1709.500n
meas tran e_fail_addr0 find v(s_fail_addr0) at=1709.500n
meas tran e_fail_bit3 find v(s_fail_bit3) at=1709.500n
meas tran e_fail_bit2 find v(s_fail_bit2) at=1709.500n
meas tran e_fail_bit1 find v(s_fail_bit1) at=1709.500n
meas tran e_fail_bit0 find v(s_fail_bit0) at=1709.500n
let done = e_done gt vh
let fail = e_fail gt vh
let fail_addr = 8*(e_fail_addr3 gt vh) + 4*(e_fail_addr2 gt vh) + 2*(e_fail_addr1 gt vh) + (e_fail_addr0 gt vh)
let fail_bit = 8*(e_fail_bit3 gt vh) + 4*(e_fail_bit2 gt vh) + 2*(e_fail_bit1 gt vh) + (e_fail_bit0 gt vh)
print done fail fail_addr fail_bit
if done = 1
  meas tran t_done when v(s_done)=$&vh rise=1
  let done_ns = t_done*1e9
  print done_ns
end
.endc
.end
