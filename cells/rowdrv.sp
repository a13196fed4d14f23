* rowdrv: read and write wordline drivers of one row
*.PININFO RP0:I RP1:I REN:I WP0:I WP1:I WEN:I RWL:O WWL:O VDD:B VSS:B
.subckt rowdrv RP0 RP1 REN WP0 WP1 WEN RWL WWL VDD VSS
* read NAND3, EN on the device next to RSELB: it arrives last, with the P devices below already
* on. NMOS 1.12 each (the widest under a 0.84 PMOS in the 3.08 um row) pull RSELB and the
* driver's gates (about 12 fF) down 0.12 ns after REN at ss_hot (rowdrv_wl, extracted); REN's
* PMOS, 1.26, restores RSELB first when REN falls, which starts the CLK-fall order; the P
* inputs' PMOS (0.84) only act while REN is low
XMP_rnand_en RSELB REN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_rnand_p0 RSELB RP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_rnand_p1 RSELB RP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rnand_en RSELB REN RSU VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMN_rnand_p0 RSU RP0 RSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.1624 as=0.1624 pd=1.41 ps=1.41
XMN_rnand_p1 RSL RP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.1624 as=0.3248 pd=1.41 ps=2.82

* read wordline driver
* pull-up: W=5 takes the 45 fF RWL to 50% at its far end about 0.1 ns after RSELB at ss_hot
XMP_rwl RWL RSELB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pull-down: W=2 drops the line about as fast at the first step of the CLK-fall order, and holds
* unselected lines at VSS against coupling from RBL and WBL
XMN_rwl RWL RSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write NAND3, as the read one
XMP_wnand_en WSELB WEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_wnand_p0 WSELB WP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_wnand_p1 WSELB WP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_wnand_en WSELB WEN WSU VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMN_wnand_p0 WSU WP0 WSL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.1624 as=0.1624 pd=1.41 ps=1.41
XMN_wnand_p1 WSL WP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 ad=0.1624 as=0.3248 pd=1.41 ps=2.82

* write wordline driver, as the read one
XMP_wwl WWL WSELB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_wwl WWL WSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rowdrv
