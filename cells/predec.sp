* predec: address complements and 2-to-4 predecoders, typed out by cells/gen_predec.py
*.PININFO A0:I A1:I A2:I A3:I P0_0:O P0_1:O P0_2:O P0_3:O P1_0:O P1_1:O P1_2:O P1_3:O VDD:B VSS:B
.subckt predec A0 A1 A2 A3 P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 VDD VSS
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
* line drivers: each P line carries 4 rowdrv NAND3 inputs (about 14 fF) and its wire up the row
* strip; the 1.0 NMOS pulls a deselected line down before the enable arrives (the replica in
* ctrl copies the farthest line), the 2.0 PMOS raises the selected one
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
.ends predec
