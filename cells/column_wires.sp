* column_wires: estimated wire loads of one column
*.PININFO WBL:B WBLB:B WWL0:B WWL1:B WWL2:B WWL3:B WWL4:B WWL5:B WWL6:B WWL7:B WWL8:B WWL9:B WWL10:B WWL11:B WWL12:B WWL13:B WWL14:B WWL15:B RWL0:B RWL1:B RWL2:B RWL3:B RWL4:B RWL5:B RWL6:B RWL7:B RWL8:B RWL9:B RWL10:B RWL11:B RWL12:B RWL13:B RWL14:B RWL15:B RBL:B RVG:B VSS:B
.subckt column_wires WBL WBLB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL RVG VSS
* placed beside column in schematic benches; an extracted column carries its own instead
* 40 um of column at 0.2 fF/um (area, fringe and neighbours), split by the track order
* supply, WBL, RVG, RBL, supply, WBLB: RBL's neighbours are RVG and a supply; WBL and WBLB are its
* second neighbours (behind RVG, behind the supply), so their couplings are small.

* RBL: 8 fF = 2.0 fF to RVG + 0.4 fF to WBL + 0.2 fF to WBLB + 5.4 fF to the supplies
Cw_rbl      RBL  VSS  5.4f
Cc_rbl_rvg  RBL  RVG  2.0f
Cc_rbl_wbl  RBL  WBL  0.4f
Cc_rbl_wblb RBL  WBLB 0.2f

* RVG: drawn narrow and spaced, 0.15 fF/um = 6 fF = 2.0 fF to RBL (above) + 1.6 fF to WBL + 2.4 fF
Cw_rvg      RVG  VSS  2.4f
Cc_rvg_wbl  RVG  WBL  1.6f

* WBL: 8 fF = 1.6 fF to RVG (above) + 0.4 fF to RBL (above) + 6.0 fF to its supply side
Cw_wbl      WBL  VSS  6.0f

* WBLB: 8 fF = 0.2 fF to RBL (above) + 7.8 fF to the supplies on both sides
Cw_wblb     WBLB VSS  7.8f

* Read swing ratio C_BL/(C_BL + C_VG): with MN1 (gate Q) on RVG, AC run at tt with MN10 off, C_BL = 29 fF
* and C_VG = 15.7 fF with all cells storing 0 (0.65) but 56 fF with all storing 1 (0.34). With the
* stack swapped (MN2 on RVG, bitcell.sp) a stored 1 loads RBL instead: colread, charge shared after
* release with 14 other cells storing 1, gives 0.76 to 0.93 over the corners at -40 and 125 C.

* RWLi and WWLi segments crossing the column: 4 um at 0.2 fF/um each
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
.ends column_wires
