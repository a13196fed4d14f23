* wdrv: column write driver
*.PININFO WBL:B WBLB:B D:I WDEN:I PREW_B:I VDD:B VSS:B
.subckt wdrv WBL WBLB D WDEN PREW_B VDD VSS
* data complement: small inverter (PMOS 2x for equal edges); it drives one 1.0 um gate and has
* settled before WDEN rises, 0.3 ns after D
XMP_inv_db DB D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_inv_db DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, data device on the line, WDEN device on VSS (full gate drive, switches first);
* the inner node is shared within the stack. W=1.0 each: with WDEN rising with WWL, the line
* (8 fF wire + 16 access junctions) falls to 10% of VDD 0.21 ns after WWL 50% and the cell flips
* in 0.23 ns at fs_cold, 4x inside the 1.0 ns budget (W=0.64: 0.46 ns); gate load on WDEN 2x1.0 um
XMN_pd_wblb WBLB D    NB  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMN_en_wblb NB   WDEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMN_pd_wbl  WBL  DB   NT  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMN_en_wbl  NT   WDEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.145 as=0.29 pd=1.29 ps=2.58

* precharge: W=1.0 brings a line from 0 V to within 10% of VDD 0.34 ns after PREW_B falls at
* ss_hot (0.39 ns at ss, -40 C), most of the 5 ns phase left as reserve, for about 2 fF of
* gate on PREW_B a line
XMP_pre_wbl  WBL  PREW_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_pre_wblb WBLB PREW_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wdrv
