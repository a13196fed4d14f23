* nailrf_wires: straps between the macro's blocks, typed out by cells/gen_nailrf.py
*.PININFO CLK:B WDEN:B PREW_B:B REN:B WEN:B PRE:B PRE_B:B SE_B:B PREX_B:B LAT:B RP0_0:B RP0_1:B RP0_2:B RP0_3:B RP1_0:B RP1_1:B RP1_2:B RP1_3:B WP0_0:B WP0_1:B WP0_2:B WP0_3:B WP1_0:B WP1_1:B WP1_2:B WP1_3:B X0:B X1:B X2:B X3:B X4:B X5:B X6:B X7:B X8:B X9:B X10:B X11:B X12:B X13:B X14:B X15:B RBL0:B RBL1:B RBL2:B RBL3:B RBL4:B RBL5:B RBL6:B RBL7:B RBL8:B RBL9:B RBL10:B RBL11:B RBL12:B RBL13:B RBL14:B RBL15:B VSS:B
.subckt nailrf_wires CLK WDEN PREW_B REN WEN PRE PRE_B SE_B PREX_B LAT RP0_0 RP0_1 RP0_2 RP0_3 RP1_0 RP1_1 RP1_2 RP1_3 WP0_0 WP0_1 WP0_2 WP0_3 WP1_0 WP1_1 WP1_2 WP1_3 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VSS

* straps from ctrl and the CLK pin (see WIRE_FF)
Cw_clk CLK VSS 38f
Cw_wden WDEN VSS 38f
Cw_prew_b PREW_B VSS 38f
Cw_ren REN VSS 11f
Cw_wen WEN VSS 11f
Cw_pre PRE VSS 4f
Cw_pre_b PRE_B VSS 4f
Cw_se_b SE_B VSS 4f
Cw_prex_b PREX_B VSS 4f
Cw_lat LAT VSS 4f

* P lines from the predecoders up the row strip, about 110 um
Cw_rp0_0 RP0_0 VSS 22f
Cw_rp0_1 RP0_1 VSS 22f
Cw_rp0_2 RP0_2 VSS 22f
Cw_rp0_3 RP0_3 VSS 22f
Cw_rp1_0 RP1_0 VSS 22f
Cw_rp1_1 RP1_1 VSS 22f
Cw_rp1_2 RP1_2 VSS 22f
Cw_rp1_3 RP1_3 VSS 22f
Cw_wp0_0 WP0_0 VSS 22f
Cw_wp0_1 WP0_1 VSS 22f
Cw_wp0_2 WP0_2 VSS 22f
Cw_wp0_3 WP0_3 VSS 22f
Cw_wp1_0 WP1_0 VSS 22f
Cw_wp1_1 WP1_1 VSS 22f
Cw_wp1_2 WP1_2 VSS 22f
Cw_wp1_3 WP1_3 VSS 22f

* X from the sense's exit down its lane to dout, about 30 um
Cw_x0 X0 VSS 6f
Cw_x1 X1 VSS 6f
Cw_x2 X2 VSS 6f
Cw_x3 X3 VSS 6f
Cw_x4 X4 VSS 6f
Cw_x5 X5 VSS 6f
Cw_x6 X6 VSS 6f
Cw_x7 X7 VSS 6f
Cw_x8 X8 VSS 6f
Cw_x9 X9 VSS 6f
Cw_x10 X10 VSS 6f
Cw_x11 X11 VSS 6f
Cw_x12 X12 VSS 6f
Cw_x13 X13 VSS 6f
Cw_x14 X14 VSS 6f
Cw_x15 X15 VSS 6f

* coupling between neighbouring read bitlines (see C_RBL_NEIGHBOUR_FF)
Cc_rbl0 RBL0 RBL1 0.4f
Cc_rbl1 RBL1 RBL2 0.4f
Cc_rbl2 RBL2 RBL3 0.4f
Cc_rbl3 RBL3 RBL4 0.4f
Cc_rbl4 RBL4 RBL5 0.4f
Cc_rbl5 RBL5 RBL6 0.4f
Cc_rbl6 RBL6 RBL7 0.4f
Cc_rbl7 RBL7 RBL8 0.4f
Cc_rbl8 RBL8 RBL9 0.4f
Cc_rbl9 RBL9 RBL10 0.4f
Cc_rbl10 RBL10 RBL11 0.4f
Cc_rbl11 RBL11 RBL12 0.4f
Cc_rbl12 RBL12 RBL13 0.4f
Cc_rbl13 RBL13 RBL14 0.4f
Cc_rbl14 RBL14 RBL15 0.4f
.ends nailrf_wires
