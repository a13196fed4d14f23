* stand-in leaf cell for the tracking tests
.subckt dout X PREX_B LAT Q VDD VSS
XMP_xpre X PREX_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends dout
