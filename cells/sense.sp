* sense: threshold-tracking precharge and sense of one read bitline
*.PININFO RBL:B RVG:B PRE:I PRE_B:I SE_B:I X:B VDD:B VSS:B
.subckt sense RBL RVG PRE PRE_B SE_B X VDD VSS
* sense PMOS, sets the trip at VDD - |Vth3|. W=6 trips y sooner (colread RWL to Q 1.273 ns, ss_hot,
* 125 C); W=8 read 1.251 ns but took start-up to 7.4 ns at ss_hot, -40 C (W=6: 4.75 ns at 125 C)
XMP3_sense   N1  U     VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* precharge path: W=3 so the 88 um sense once drawn started up in 5 ns at ss, -40 C (W=2: 5.3 ns;
* 2.9 ns on the compact sense, CI at cc0a0b1); n1 stays near RBL, so MP3 not MP4 sets the level
XMP4_pre     N1  PRE_B RBL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* divider top leg, hot: four stages of eight 0.42/0.15 in parallel, in n-wells on RBL. Short and
* narrow for the lowest |Vth| in the kit; in triode at tt (drop about 0.2 V, under 70 mV a device)
XMP5_a0 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a1 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a2 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a3 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a4 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a5 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a6 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_a7 U    VSS P5A  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b0 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b1 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b2 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b3 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b4 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b5 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b6 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_b7 P5A  VSS P5B  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c0 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c1 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c2 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c3 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c4 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c5 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c6 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_c7 P5B  VSS P5C  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d0 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d1 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d2 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d3 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d4 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d5 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d6 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5_d7 P5C  VSS RBL  RBL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* divider top leg, cold: in triode at ss, 1.62 V, -40 C, where the strings are off. The balance
* is steep on the extracted column: W=1.4 left start-up at 5.1 ns there, W=1.5 the margin at
* 79 mV at sf, 1.62 V, -40 C
XMN5_divtop  RBL VDD   U   VSS sky130_fd_pr__nfet_01v8 L=1 W=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* CC: pfet (gate on RBL, well and S/D on u) so u follows RBL in a read. W=4, L=1: 34 fF of oxide,
* but 12.6 fF at 0 V gate-to-well (C-V run, tt) where u sits once equalised, 9 fF at -0.5 V
XCC_u        U   RBL   U   U   sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* divider bottom leg: two 0.42/2 in series on VDD, drawn beside the trip sink MN12: 9.5 to
* 16.6 uA at tt (125 to -40 C). L=6 halved the current again but left
* start-up at ss_hot, 125 C at 5.0 ns. Only the short switch MN13 at u is gated by PRE, so the
* edge injects 0.15 um2 of gate charge and no charge-return capacitor is needed; W=1 trims the
* margin through that charge
XMN13_divsw  U   PRE   NDIV VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6_divbota NDIV VDD N6M VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6_divbotb N6M VDD  VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense output enable: W=4 for less drop from n1 to y while MP3 charges y
XMP7_en      Y   SE_B  N1  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=0.58 pd=8.58 ps=4.29
* y reset in precharge
XMN7_rst     Y   SE_B  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper of y on a read of 0, gated by RBL: strong hot, where it sets the trip current
XMN8_keep    Y   RBL   VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip sink, gated by G10 until y trips: two 0.42/2 in series, so the trip follows the precharge
* level cold instead of tripping 0.1 V early. Not matched to MN6 (MN13 cascodes MN6, MN12's drain
* is y): at the trip MN12 + MN8 sink 9.0 + 2.2 uA against the divider's 16.7 uA at tt, -40 C, and
* 3.3 + 13.0 uA against 9.4 uA at 125 C (margin bench)
XMN12_tripa  Y   G10   T12 VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12_tripb  T12 G10   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* no capacitor on y: MN7 still holds y as SE_B falls and MP7 opens, so n1's charge lifts y by
* 0.30 V at ff_cold, 125 C (0.48 V with SE_B 100 ps before PRE_B, no read error), and a lighter
* y releases RVG sooner

* domino pull-down of the digit line
XMN9_dom     X   Y     VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local inverter of y: skewed N 1, P 0.42 so MN10's gate falls early in y's rise. N 2 released RBL
* higher but loaded y (colread swing 0.782 V at ff_cold, 125 C with N 1 and MP3 W=6)
XMP11_yinv   G10 Y     VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11_yinv   G10 Y     VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RVG clamp
XMN10_vg     RVG G10   VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense
