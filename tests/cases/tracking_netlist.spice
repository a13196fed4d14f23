* The cells of bench tracking
* sense
.subckt sense RBL RVG PRE PRE_B SE_B X VDD VSS
XMP3_sense n1 u VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3
XMN7_yreset y SE_B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends sense
