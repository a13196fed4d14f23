* dout: domino digit-line output and latch
*.PININFO X:B PREX_B:I LAT:I Q:O VDD:B VSS:B
.subckt dout X PREX_B LAT Q VDD VSS
* X precharge: W=1 restores X (about 5 fF) well inside the precharge phase at ss_hot
XMP_xpre   X    PREX_B VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static inverter of X: minimum devices, XB drives only the keeper
XMP_xinv   XB   X      VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_xinv   XB   X      VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper: L=1 so it holds X against MN9's leakage and coupling yet loses to MN9 (30 times its W/L)
XMP_keep   X    XB     VDD  VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clock: local complement of LAT
XMP_lati   LATB LAT    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_lati   LATB LAT    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked inverter X -> Q, open while LAT is high. Clock devices at the rails and wide, so the
* data devices on X stay small. The pull-up is the access path: RWL to Q 1.351 ns against 1.575 ns
* for the four-stage latch (colread, ss_hot, 125 C); P 4/2 gave 1.337 ns for more gate on X
XMP_qclk   QP   LATB   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_qdrv   Q    X      QP   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_qdrv   Q    X      QN   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_qclk   QN   LAT    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper of Q, closed while LAT is low: inverter Q -> QB and a minimum tristate QB -> Q
XMP_qinv   QB   Q      VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_qinv   QB   Q      VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_fb1    FP   LAT    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_fb2    Q    QB     FP   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_fb2    Q    QB     FN   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_fb1    FN   LATB   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dout
