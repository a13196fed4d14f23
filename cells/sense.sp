* sense: threshold-tracking precharge and sense of one read bitline, with the released virtual
* ground (Heselhaus and Noll, Section 3, Fig. 2; local inverter of Fig. 9; architecture section 3).
* Ports: RBL (inout, read bitline), RVG (inout, virtual ground), PRE PRE_B SE_B (in, phases),
*        X (inout, domino digit line, pulled low on a read of 1), VDD VSS.
* Serves: architecture section 4: bitline noise margin, tracking, precharge 3 ns, swing, loop margin.
*.PININFO RBL:B RVG:B PRE:I PRE_B:I SE_B:I X:B VDD:B VSS:B
.subckt sense RBL RVG PRE PRE_B SE_B X VDD VSS
XMP3_sense N1 U VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4_pre N1 PRE_B RBL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_divtop U VSS RBL RBL sky130_fd_pr__pfet_01v8 L=0.25 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN5_divtop RBL VDD U VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCC_u U RBL U U sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6_divbot U PRE VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP_u PRE_B U PRE_B PRE_B sky130_fd_pr__pfet_01v8 L=0.35 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP7_en Y SE_B N1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7_rst Y SE_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8_keep Y RBL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9_dom X Y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_yinv G10 Y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_yinv G10 Y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10_vg RVG G10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense
