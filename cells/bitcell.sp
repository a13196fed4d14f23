* bitcell: 8T register-file cell
*.PININFO WBL:B WBLB:B WWL:I RWL:I RBL:B RVG:B Q:B QB:B VDD:B VSS:B
.subckt bitcell WBL WBLB WWL RWL RBL RVG Q QB VDD VSS
* junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) for a lone diffusion

* write access: W=0.55 so the access device beats the 0.42 pull-up with margin at fs_cold
XMN_pg_q   WBL  WWL Q   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMN_pg_qb  WBLB WWL QB  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* core pull-downs: W=0.64 hold the low node while the write line of the low side rises
XMN_pd_q   Q  QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN_pd_qb  QB Q  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* core pull-ups: minimum W, L=0.18 so a fast PMOS still loses to the access device in a write
XMP_pu_q   Q  QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_pu_qb  QB Q  VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack: MN1 (gate Q) on RBL and MN2 (gate RWL) on RVG, so a stored 1 loads RBL and not RVG.
* The other way round, C_BL/(C_BL+C_VG) fell to 0.34 with all cells storing 1 (read swing 1.145 V).
* W=0.42 each: the 0.84 stack released RVG lower (colread swing 0.91 to 1.23 V).
* MN2's source diffusion is shared with the mirrored neighbour on RVG, so it carries half.
XMN1_rd    RBL  Q   RMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2_rd    RMID RWL RVG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends bitcell
