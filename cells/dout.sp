* dout: domino digit-line output and latch
*.PININFO X:B PREX_B:I LAT:I Q:O VDD:B VSS:B
.subckt dout X PREX_B LAT Q VDD VSS
* X precharge: W=1 restores X (about 5 fF) well inside the precharge phase at ss_hot
XMP_xpre   X    PREX_B VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X wire from the column foot to this block: about 10 um at 0.2 fF/um
Cw_x       X    VSS    2f

* static inverter of X; its output XB drives the keeper and the latch input
XMP_xinv   XB   X      VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_xinv   XB   X      VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper: L=1 so it holds X against MN9's leakage and coupling yet loses to MN9 (W=1, L=0.15) by ~10x
XMP_keep   X    XB     VDD  VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clock: local complement of LAT
XMP_lati   LATB LAT    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_lati   LATB LAT    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input transmission gate, open while LAT: minimum devices, it drives only the storage node M
XMN_tg     XB   LAT    M    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tg     XB   LATB   M    VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* storage inverter M -> MB
XMP_minv   MB   M      VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_minv   MB   M      VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback tristate MB -> M, on while LAT is low; L=0.25 keeps it weak against the gate when LAT opens
XMP_fb1    FP   LAT    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMP_fb2    M    MB     FP   VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMN_fb2    M    MB     FN   VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMN_fb1    FN   LATB   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* output driver MB -> Q: W=1.26/0.63 drives a dfxtp_1 D pin plus 5 fF (about 7 fF) in under 0.1 ns
XMP_qdrv   Q    MB     VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_qdrv   Q    MB     VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends dout
