* dff: positive-edge input register
*.PININFO D:I CLK:I Q:O QB:O VDD:B VSS:B
.subckt dff D CLK Q QB VDD VSS
* local clock inverters: the CLK pin sees one small gate (about 1.5 fF), so 26 registers stay under
* 50 fF on the bench's 50 ohm; CKB falls one stage after CLK, which closes the master's NMOS first
XMP_ckb CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMN_ckb CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CK drives four 0.42 gates of the transmission gates and little else
XMP_ck  CK  CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_ck  CK  CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master input gate, open while CLK is low: minimum pair, D's source (about 1 kohm) dominates
XMN_tgin M1 CKB D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tgin M1 CK  D VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master inverter: drives the slave gate and slave node S1 (about 4 fF) for clock-to-Q
XMP_mst M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_mst M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper, closed while CLK is high: minimum inverter and gate, weak against D's path in the
* short overlap of CKB and CK at CLK rise
XMP_mkp MFB M2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_mkp MFB M2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_tgmk M1 CK  MFB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tgmk M1 CKB MFB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave gate, open while CLK is high: minimum pair; S1 carries one inverter input
XMN_tgsl S1 CK  M2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tgsl S1 CKB M2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter, Q = D: 1.26/0.64, about 3x the slave gate's load, for a decoder input (about
* 7 fF of gate) or a wdrv D input, plus the slave keeper and the QB inverter
XMP_q Q S1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_q Q S1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* slave keeper, closed while CLK is low: minimum inverter and gate
XMP_skp SFB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_skp SFB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_tgsk S1 CKB SFB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tgsk S1 CK  SFB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement output from Q (one stage later than Q): 0.84/0.42 for a few fF of load
XMP_qb QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dff
