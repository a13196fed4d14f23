* bitcell: 8T register-file cell, 6T core plus a two-device read stack onto the column's
* virtual ground (Heselhaus and Noll, Section 2, Fig. 1, proposed cell). Stores Q; Q=1
* discharges RBL through MN1 and MN2 into RVG. Written differentially: WBLB low writes Q=1.
* Ports: WBL WBLB (inout, write bitlines), WWL (in, write wordline), RWL (in, read wordline),
*        RBL (inout, read bitline), RVG (inout, virtual ground), VDD VSS.
* Serves: architecture section 4, read access (bitline to trip 0.5 ns) and write (1.0 ns, fs_cold).
* Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29) for a lone diffusion; MN2's source is shared with the
* mirrored neighbour on RVG, so it carries half of that (one diffusion per two cells).
*.PININFO WBL:B WBLB:B WWL:I RWL:I RBL:B RVG:B Q:B QB:B VDD:B VSS:B
.subckt bitcell WBL WBLB WWL RWL RBL RVG Q QB VDD VSS
* write access: W=0.55 so the access device beats the 0.42 pull-up with margin at fs_cold
XMN_pg_q   WBL  WWL Q   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMN_pg_qb  WBLB WWL QB  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* core: pull-downs W=0.64 hold the low node firmly while the write line of the low side rises
XMN_pd_q   Q  QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN_pd_qb  QB Q  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* pull-ups: minimum W, L=0.18 so a fast PMOS still loses to the access device in a write
XMP_pu_q   Q  QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_pu_qb  QB Q  VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack, MN1 (gate Q) on RBL and MN2 (gate RWL) on RVG: a departure from architecture section 1.
* With MN1 on RVG a stored 1 hangs MN1's channel and RMID on RVG: C_BL/(C_BL+C_VG) 0.34 with all cells
* storing 1 and read.swing_v 1.145 V; swapped, those loads sit on RBL (colread c_ratio 0.76 to 0.93,
* swing 0.6 to 0.87 V). W=0.42 each: RBL falls about half as fast, so RVG is released higher; the
* 0.84 stack gave swing 0.91 to 1.23 V in colread. MN2's source diffusion shared on RVG.
XMN1_rd    RBL  Q   RMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2_rd    RMID RWL RVG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends bitcell
