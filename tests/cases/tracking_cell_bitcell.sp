* stand-in leaf cell for the tracking tests
.subckt bitcell WBL WBLB WWL RWL RBL RVG VDD VSS
XMN_pg_q WBL WWL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55
.ends bitcell
