* decoder: 4-to-16 row decoder, typed out by cells/gen_decoder.py
*.PININFO A0:I A1:I A2:I A3:I EN:I SELB0:O SELB1:O SELB2:O SELB3:O SELB4:O SELB5:O SELB6:O SELB7:O SELB8:O SELB9:O SELB10:O SELB11:O SELB12:O SELB13:O SELB14:O SELB15:O VDD:B VSS:B
.subckt decoder A0 A1 A2 A3 EN SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 VDD VSS
* address complements: each drives two NAND2 gates (about 3 fF); 0.84/0.42 is enough
XMP_inv_a0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_inv_a0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_inv_a1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_inv_a1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_inv_a2 A2B A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_inv_a2 A2B A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_inv_a3 A3B A3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_inv_a3 A3B A3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* predecode NAND2s: stacked NMOS 0.84 (as one 0.42 device), PMOS 0.84 each; each drives one
* line inverter (about 6 fF). Inner stack node shared between the two NMOS.
* predecode line inverters: each P line carries 4 NAND3 inputs (about 14 fF) plus 40 um of wire
* (8 fF); the 1.0 NMOS pulls a deselected line down long before EN arrives (addr_slack_ps of
* benches/phases.sp); the 2.0 PMOS raises the selected one
* P0_0 = A1B and A0B
XMP_nd2a_P0_0 P0_0B A1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P0_0 P0_0B A0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P0_0 P0_0B A1B P0_0S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P0_0 P0_0S A0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P0_0 P0_0 P0_0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P0_0 P0_0 P0_0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P0_1 = A1B and A0
XMP_nd2a_P0_1 P0_1B A1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P0_1 P0_1B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P0_1 P0_1B A1B P0_1S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P0_1 P0_1S A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P0_1 P0_1 P0_1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P0_1 P0_1 P0_1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P0_2 = A1 and A0B
XMP_nd2a_P0_2 P0_2B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P0_2 P0_2B A0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P0_2 P0_2B A1 P0_2S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P0_2 P0_2S A0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P0_2 P0_2 P0_2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P0_2 P0_2 P0_2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P0_3 = A1 and A0
XMP_nd2a_P0_3 P0_3B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P0_3 P0_3B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P0_3 P0_3B A1 P0_3S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P0_3 P0_3S A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P0_3 P0_3 P0_3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P0_3 P0_3 P0_3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P1_0 = A3B and A2B
XMP_nd2a_P1_0 P1_0B A3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P1_0 P1_0B A2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P1_0 P1_0B A3B P1_0S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P1_0 P1_0S A2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P1_0 P1_0 P1_0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P1_0 P1_0 P1_0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P1_1 = A3B and A2
XMP_nd2a_P1_1 P1_1B A3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P1_1 P1_1B A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P1_1 P1_1B A3B P1_1S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P1_1 P1_1S A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P1_1 P1_1 P1_1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P1_1 P1_1 P1_1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P1_2 = A3 and A2B
XMP_nd2a_P1_2 P1_2B A3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P1_2 P1_2B A2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P1_2 P1_2B A3 P1_2S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P1_2 P1_2S A2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P1_2 P1_2 P1_2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P1_2 P1_2 P1_2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P1_3 = A3 and A2
XMP_nd2a_P1_3 P1_3B A3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd2b_P1_3 P1_3B A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd2a_P1_3 P1_3B A3 P1_3S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_nd2b_P1_3 P1_3S A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_drv_P1_3 P1_3 P1_3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_drv_P1_3 P1_3 P1_3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predecode wire: 16 rows x 2.5 um = 40 um a line at 0.2 fF/um (estimated until drawn)
CW_P0_0 P0_0 VSS 8f
CW_P0_1 P0_1 VSS 8f
CW_P0_2 P0_2 VSS 8f
CW_P0_3 P0_3 VSS 8f
CW_P1_0 P1_0 VSS 8f
CW_P1_1 P1_1 VSS 8f
CW_P1_2 P1_2 VSS 8f
CW_P1_3 P1_3 VSS 8f

* row NAND3s, EN on the device next to SELB (it arrives last, with the stack below already
* discharged). NMOS 1.26 each (a 0.42 device as a stack) pull SELB and one wldrv gate (about
* 12 fF) down about 0.1 ns after EN at ss_hot; EN's PMOS, 1.26, restores it first when EN falls, which
* starts the CLK-fall order; the P inputs' PMOS (0.84) only act while EN is low. Inner stack
* nodes shared.
* row 0: EN, P0_0, P1_0
XMP_nd3e_r0 SELB0 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r0 SELB0 P0_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r0 SELB0 P1_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r0 SELB0 EN R0U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r0 R0U P0_0 R0L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r0 R0L P1_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 1: EN, P0_1, P1_0
XMP_nd3e_r1 SELB1 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r1 SELB1 P0_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r1 SELB1 P1_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r1 SELB1 EN R1U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r1 R1U P0_1 R1L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r1 R1L P1_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 2: EN, P0_2, P1_0
XMP_nd3e_r2 SELB2 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r2 SELB2 P0_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r2 SELB2 P1_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r2 SELB2 EN R2U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r2 R2U P0_2 R2L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r2 R2L P1_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 3: EN, P0_3, P1_0
XMP_nd3e_r3 SELB3 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r3 SELB3 P0_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r3 SELB3 P1_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r3 SELB3 EN R3U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r3 R3U P0_3 R3L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r3 R3L P1_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 4: EN, P0_0, P1_1
XMP_nd3e_r4 SELB4 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r4 SELB4 P0_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r4 SELB4 P1_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r4 SELB4 EN R4U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r4 R4U P0_0 R4L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r4 R4L P1_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 5: EN, P0_1, P1_1
XMP_nd3e_r5 SELB5 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r5 SELB5 P0_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r5 SELB5 P1_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r5 SELB5 EN R5U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r5 R5U P0_1 R5L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r5 R5L P1_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 6: EN, P0_2, P1_1
XMP_nd3e_r6 SELB6 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r6 SELB6 P0_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r6 SELB6 P1_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r6 SELB6 EN R6U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r6 R6U P0_2 R6L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r6 R6L P1_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 7: EN, P0_3, P1_1
XMP_nd3e_r7 SELB7 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r7 SELB7 P0_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r7 SELB7 P1_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r7 SELB7 EN R7U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r7 R7U P0_3 R7L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r7 R7L P1_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 8: EN, P0_0, P1_2
XMP_nd3e_r8 SELB8 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r8 SELB8 P0_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r8 SELB8 P1_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r8 SELB8 EN R8U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r8 R8U P0_0 R8L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r8 R8L P1_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 9: EN, P0_1, P1_2
XMP_nd3e_r9 SELB9 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r9 SELB9 P0_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r9 SELB9 P1_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r9 SELB9 EN R9U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r9 R9U P0_1 R9L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r9 R9L P1_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 10: EN, P0_2, P1_2
XMP_nd3e_r10 SELB10 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r10 SELB10 P0_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r10 SELB10 P1_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r10 SELB10 EN R10U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r10 R10U P0_2 R10L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r10 R10L P1_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 11: EN, P0_3, P1_2
XMP_nd3e_r11 SELB11 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r11 SELB11 P0_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r11 SELB11 P1_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r11 SELB11 EN R11U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r11 R11U P0_3 R11L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r11 R11L P1_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 12: EN, P0_0, P1_3
XMP_nd3e_r12 SELB12 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r12 SELB12 P0_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r12 SELB12 P1_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r12 SELB12 EN R12U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r12 R12U P0_0 R12L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r12 R12L P1_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 13: EN, P0_1, P1_3
XMP_nd3e_r13 SELB13 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r13 SELB13 P0_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r13 SELB13 P1_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r13 SELB13 EN R13U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r13 R13U P0_1 R13L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r13 R13L P1_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 14: EN, P0_2, P1_3
XMP_nd3e_r14 SELB14 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r14 SELB14 P0_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r14 SELB14 P1_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r14 SELB14 EN R14U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r14 R14U P0_2 R14L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r14 R14L P1_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* row 15: EN, P0_3, P1_3
XMP_nd3e_r15 SELB15 EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_nd3a_r15 SELB15 P0_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_nd3b_r15 SELB15 P1_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_nd3e_r15 SELB15 EN R15U VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_nd3a_r15 R15U P0_3 R15L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_nd3b_r15 R15L P1_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
.ends decoder
