* scratch
V1 vd 0 {vdd}
XM1 vd vd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let margin_mv = 1
print margin_mv
.endc
.end
