* wldrv: wordline driver
*.PININFO SELB:I WL:O VDD:B VSS:B
.subckt wldrv SELB WL VDD VSS
* pull-up: W=5 takes the 45 fF WWL to 50% at its far end about 0.1 ns after SELB at ss_hot, 1.62 V
XMP_wl WL SELB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pull-down: W=2 drops the line about as fast at the first step of the CLK-fall order, and holds
* unselected lines at VSS against coupling from RBL and WBL
XMN_wl WL SELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wldrv
