* column: one read/write column of nailrf: 16 bitcells on WBL/WBLB (write) and RBL/RVG (read),
* the threshold-tracking sense at the foot, and the column's estimated wire loads.
* Ports: WBL WBLB (inout), WWL0..WWL15 (in), RWL0..RWL15 (in), RBL RVG (inout, probed by benches),
*        PRE PRE_B SE_B (in, phases), X (inout, domino digit line to dout), VDD VSS.
* Serves: architecture sections 3 and 4 (read swing C_BL/(C_BL+C_VG), coupling into RBL, precharge).
*.PININFO WBL:B WBLB:B WWL0:I WWL1:I WWL2:I WWL3:I WWL4:I WWL5:I WWL6:I WWL7:I WWL8:I WWL9:I WWL10:I WWL11:I WWL12:I WWL13:I WWL14:I WWL15:I RWL0:I RWL1:I RWL2:I RWL3:I RWL4:I RWL5:I RWL6:I RWL7:I RWL8:I RWL9:I RWL10:I RWL11:I RWL12:I RWL13:I RWL14:I RWL15:I RBL:B RVG:B PRE:I PRE_B:I SE_B:I X:B VDD:B VSS:B
.subckt column WBL WBLB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL RVG PRE PRE_B SE_B X VDD VSS
* 16 cells, row 0 nearest the sense; cells mirror in pairs so MN2 sources share on RVG
Xc0 WBL WBLB WWL0 RWL0 RBL RVG VDD VSS bitcell
Xc1 WBL WBLB WWL1 RWL1 RBL RVG VDD VSS bitcell
Xc2 WBL WBLB WWL2 RWL2 RBL RVG VDD VSS bitcell
Xc3 WBL WBLB WWL3 RWL3 RBL RVG VDD VSS bitcell
Xc4 WBL WBLB WWL4 RWL4 RBL RVG VDD VSS bitcell
Xc5 WBL WBLB WWL5 RWL5 RBL RVG VDD VSS bitcell
Xc6 WBL WBLB WWL6 RWL6 RBL RVG VDD VSS bitcell
Xc7 WBL WBLB WWL7 RWL7 RBL RVG VDD VSS bitcell
Xc8 WBL WBLB WWL8 RWL8 RBL RVG VDD VSS bitcell
Xc9 WBL WBLB WWL9 RWL9 RBL RVG VDD VSS bitcell
Xc10 WBL WBLB WWL10 RWL10 RBL RVG VDD VSS bitcell
Xc11 WBL WBLB WWL11 RWL11 RBL RVG VDD VSS bitcell
Xc12 WBL WBLB WWL12 RWL12 RBL RVG VDD VSS bitcell
Xc13 WBL WBLB WWL13 RWL13 RBL RVG VDD VSS bitcell
Xc14 WBL WBLB WWL14 RWL14 RBL RVG VDD VSS bitcell
Xc15 WBL WBLB WWL15 RWL15 RBL RVG VDD VSS bitcell

* threshold-tracking precharge and sense with the RVG switch
Xsense RBL RVG PRE PRE_B SE_B X VDD VSS sense

* wire loads, 40 um of column at 0.2 fF/um (area, fringe and neighbours), split by the track order
* supply, WBL, RVG, RBL, supply, WBLB: RBL's neighbours are RVG and a supply; WBL and WBLB are its
* second neighbours (behind RVG, behind the supply), so their couplings are small.
* RBL: 8 fF total = 2.0 fF to RVG + 0.4 fF to WBL + 0.2 fF to WBLB + 5.4 fF to the supplies
Cw_rbl      RBL  VSS  5.4f
Cc_rbl_rvg  RBL  RVG  2.0f
Cc_rbl_wbl  RBL  WBL  0.4f
Cc_rbl_wblb RBL  WBLB 0.2f
* RVG: drawn narrow and spaced, 0.15 fF/um = 6 fF total = 2.0 fF to RBL (above) + 1.6 fF to WBL + 2.4 fF
Cw_rvg      RVG  VSS  2.4f
Cc_rvg_wbl  RVG  WBL  1.6f
* WBL: 8 fF = 1.6 fF to RVG (above) + 0.4 fF to RBL (above) + 6.0 fF to its supply side
Cw_wbl      WBL  VSS  6.0f
* WBLB: 8 fF = 0.2 fF to RBL (above) + 7.8 fF to the supplies on both sides
Cw_wblb     WBLB VSS  7.8f
* RWLi and WWLi segments crossing the column: 4 um at 0.2 fF/um each
* Read swing ratio C_BL/(C_BL + C_VG): with MN1 (gate Q) on RVG, AC run at tt with MN10 off, C_BL = 29 fF
* and C_VG = 15.7 fF with all cells storing 0 (0.65) but 56 fF with all storing 1 (0.34). With the
* stack swapped (MN2 on RVG, bitcell.sp) a stored 1 loads RBL instead: colread, charge shared after
* release with 14 other cells storing 1, gives 0.76 to 0.93 over the corners at -40 and 125 C.
Cw_rwl0 RWL0 VSS 0.8f
Cw_rwl1 RWL1 VSS 0.8f
Cw_rwl2 RWL2 VSS 0.8f
Cw_rwl3 RWL3 VSS 0.8f
Cw_rwl4 RWL4 VSS 0.8f
Cw_rwl5 RWL5 VSS 0.8f
Cw_rwl6 RWL6 VSS 0.8f
Cw_rwl7 RWL7 VSS 0.8f
Cw_rwl8 RWL8 VSS 0.8f
Cw_rwl9 RWL9 VSS 0.8f
Cw_rwl10 RWL10 VSS 0.8f
Cw_rwl11 RWL11 VSS 0.8f
Cw_rwl12 RWL12 VSS 0.8f
Cw_rwl13 RWL13 VSS 0.8f
Cw_rwl14 RWL14 VSS 0.8f
Cw_rwl15 RWL15 VSS 0.8f
Cw_wwl0 WWL0 VSS 0.8f
Cw_wwl1 WWL1 VSS 0.8f
Cw_wwl2 WWL2 VSS 0.8f
Cw_wwl3 WWL3 VSS 0.8f
Cw_wwl4 WWL4 VSS 0.8f
Cw_wwl5 WWL5 VSS 0.8f
Cw_wwl6 WWL6 VSS 0.8f
Cw_wwl7 WWL7 VSS 0.8f
Cw_wwl8 WWL8 VSS 0.8f
Cw_wwl9 WWL9 VSS 0.8f
Cw_wwl10 WWL10 VSS 0.8f
Cw_wwl11 WWL11 VSS 0.8f
Cw_wwl12 WWL12 VSS 0.8f
Cw_wwl13 WWL13 VSS 0.8f
Cw_wwl14 WWL14 VSS 0.8f
Cw_wwl15 WWL15 VSS 0.8f
.ends column
