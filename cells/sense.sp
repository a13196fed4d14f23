* sense: threshold-tracking precharge and single-ended sense of one read bitline, with the released
* virtual ground (Heselhaus and Noll, Section 3, Fig. 2; the local inverter of y of Fig. 9).
* Ports: RBL (inout, read bitline), RVG (inout, column virtual ground), PRE PRE_B SE_B (in, phases),
*        X (inout, domino digit line; pulled low on a read of 1), VDD VSS.
* Serves: architecture sections 3 and 4: bitline noise margin, tracking, precharge in 3 ns, loop
* phase margin, read swing (RVG released from y), divider current.
*.PININFO RBL:B RVG:B PRE:I PRE_B:I SE_B:I X:B VDD:B VSS:B
.subckt sense RBL RVG PRE PRE_B SE_B X VDD VSS
* sense PMOS: its threshold sets the trip point VDD - |Vth3|. L=0.15, W=3 (9.6 mV sigma of Vth, 40 kit
* draws); it moves the trip 0.69 : 1 but Vpre only 0.40 : 1. W=1.5 (with MP5 at 0.5/2.4) gave tracking
* 0.37 but colread swing 0.96 V at ff_cold, -40 C; W=0.75 gave 0.71 but Vpre 0.64 V at ss_hot, -40 C
XMP3_sense   N1  U     VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* precharge path, off in evaluation: W=2 keeps n1 68 mV above RBL at the divider current (tt op,
* bulk on VDD) so MP3, not MP4, sets the settled point; start-up from 0 V in 1.05 to 4.1 ns (startup)
XMP4_pre     N1  PRE_B RBL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider top leg: MP5 in its own n-well tied to RBL (no body effect), always on; it carries the
* leg hot and at fast P, and its Vth (12 mV sigma) moves Vpre 0.7 : 1, so it outweighs MP3 in Vpre's
* spread (tracking 0.04). L=0.25, W=1.2: at L=1 (W=4.8, 9.6) it is nearly off cold, no trip at
* fs_cold, -40 C; at L=0.5, W=4.8 the hot margin falls to 62 mV; L=0.5, W=2.4 raised the cold margin
XMP5a_divtop U   VSS   P51 RBL sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5b_divtop P51 VSS  P52 RBL sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5c_divtop P52 VSS  P53 RBL sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5d_divtop P53 VSS  RBL RBL sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MN5 in parallel carries the leg cold and where u is low (its Vgs = VDD - u is MP3's Vsg).
* L=1, W=0.6: at W=0.9 (L=0.5) the margin at ss, -40 C collapsed to 37 mV with Vpre 0.3 V lower
XMN5_divtop  RBL VDD   U   VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CC: pfet (gate on RBL, well and S/D on u) so u follows RBL in a read. W=4, L=1: 34 fF of oxide,
* but 12.6 fF at 0 V gate-to-well (C-V run, tt) where u sits once equalised, 9 fF at -0.5 V
XCC_u        U   RBL   U   U   sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* divider bottom leg: full gate drive in precharge, off in evaluation. L=3 sets 12 to 18 uA at tt
* (125 to -40 C); its channel charge on u when PRE falls grows with L (8 to 16 fC at L=8, run)
XMN6_divbot  U   PRE   VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CP_u: MOS capacitor (gate on u, well and S/D on PRE_B) that returns MN6's channel charge to u when
* PRE_B rises with PRE falling; W=1.2, L=0.35: RBL after the hand-over within -120..+50 mV of Vpre
XCP_u        PRE_B U   PRE_B PRE_B sky130_fd_pr__pfet_01v8 L=0.35 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sense output: MP7 enables MP3 onto y in evaluation; W=2 in series with MP3 (shared diffusion n1)
XMP7_en      Y   SE_B  N1  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
* y reset in precharge (so X and RVG are restored after a read of 1): minimum device
XMN7_rst     Y   SE_B  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper of y on a read of 0, gated by RBL: L=1, W=0.42 (3.5 fF of gate on RBL; L=16 added
* 50 fF); holds y with CLK high for 1.3 us or more at 125 C (holdlong, ff, sf and ss)
XMN8_keep    Y   RBL   VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_y: y must take n1's charge when MP7 opens (C_y >= 3 C_n1). AC run at tt: C_n1 = 3.7 fF,
* C_y = 8.9 fF without this pfet (inverted while y is low), 12.1 fF with it (3.3 C_n1)
XCY_y        VDD Y     VDD VDD sky130_fd_pr__pfet_01v8 L=0.6 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* domino pull-down of the digit line: W=2 against the L=1 keeper in dout
XMN9_dom     X   Y     VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local inverter of y (Fig. 9): releases RVG as soon as y rises, not after X's load. N 1.0, P 0.42
* pull MN10's gate down fast: it crosses VDD/2 12 ps after y does (colread, ff_cold, 125 C)
XMP_yinv     G10 Y     VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_yinv     G10 Y     VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RVG clamp: W=1; RWL to X 180 to 370 ps over the corners on a read of 1 (column deck)
XMN10_vg     RVG G10   VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense
