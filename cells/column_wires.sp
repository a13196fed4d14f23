* column_wires: wire loads of the drawn column, for its schematic
*.PININFO WBL:B WBLB:B WWL0:B WWL1:B WWL2:B WWL3:B WWL4:B WWL5:B WWL6:B WWL7:B WWL8:B WWL9:B WWL10:B WWL11:B WWL12:B WWL13:B WWL14:B WWL15:B RWL0:B RWL1:B RWL2:B RWL3:B RWL4:B RWL5:B RWL6:B RWL7:B RWL8:B RWL9:B RWL10:B RWL11:B RWL12:B RWL13:B RWL14:B RWL15:B RBL:B RVG:B VSS:B
.subckt column_wires WBL WBLB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL RVG VSS
* placed beside column in schematic benches; an extracted column carries its own instead.
* Values are the drawn column's wiring, summed per net from its extraction in
* `signoff sim --out build/macro_timing/read signoff/nailrf.toml read` at 37962cb (sense with MP3
* W=6, MN6 as two 0.42/2): couplings among these ports kept, the rest to VSS. WBL to WBLB (0.05 fF)
* goes to VSS. The sense's inner nodes (u 16.7 fF, y 12.5 fF, n1 7.5 fF) are not ports and stay
* unloaded here.

* RBL: 37.5 fF = 4.3 fF to RVG + 0.4 fF to WBL + 32.8 fF to the supplies and the sense's nodes
Cw_rbl      RBL  VSS  32.8f
Cc_rbl_rvg  RBL  RVG  4.3f
Cc_rbl_wbl  RBL  WBL  0.4f

* RVG: 15.1 fF = 4.3 fF to RBL (above) + 2.6 fF to WBL + 8.1 fF to the supplies and G10
Cw_rvg      RVG  VSS  8.1f
Cc_rvg_wbl  RVG  WBL  2.6f

* WBL: 11.9 fF = 2.6 fF to RVG (above) + 0.4 fF to RBL (above) + 8.9 fF to its supply side and WWL
Cw_wbl      WBL  VSS  8.9f

* WBLB: 8.2 fF to the supplies on both sides and the WWL crossings
Cw_wblb     WBLB VSS  8.2f

* Read swing ratio C_BL/(C_BL + C_VG): with MN1 (gate Q) on RVG, AC run at tt with MN10 off, C_BL = 29 fF
* and C_VG = 15.7 fF with all cells storing 0 (0.65) but 56 fF with all storing 1 (0.34). With the
* stack swapped (MN2 on RVG, bitcell.sp) a stored 1 loads RBL instead: colread, charge shared after
* release with 14 other cells storing 1, gives 0.76 to 0.93 over the corners at -40 and 125 C.

* RWLi and WWLi segments crossing the column, as extracted: 1.26 and 1.52 fF
Cw_rwl0 RWL0 VSS 1.26f
Cw_rwl1 RWL1 VSS 1.26f
Cw_rwl2 RWL2 VSS 1.26f
Cw_rwl3 RWL3 VSS 1.26f
Cw_rwl4 RWL4 VSS 1.26f
Cw_rwl5 RWL5 VSS 1.26f
Cw_rwl6 RWL6 VSS 1.26f
Cw_rwl7 RWL7 VSS 1.26f
Cw_rwl8 RWL8 VSS 1.26f
Cw_rwl9 RWL9 VSS 1.26f
Cw_rwl10 RWL10 VSS 1.26f
Cw_rwl11 RWL11 VSS 1.26f
Cw_rwl12 RWL12 VSS 1.26f
Cw_rwl13 RWL13 VSS 1.26f
Cw_rwl14 RWL14 VSS 1.26f
Cw_rwl15 RWL15 VSS 1.26f
Cw_wwl0 WWL0 VSS 1.52f
Cw_wwl1 WWL1 VSS 1.52f
Cw_wwl2 WWL2 VSS 1.52f
Cw_wwl3 WWL3 VSS 1.52f
Cw_wwl4 WWL4 VSS 1.52f
Cw_wwl5 WWL5 VSS 1.52f
Cw_wwl6 WWL6 VSS 1.52f
Cw_wwl7 WWL7 VSS 1.52f
Cw_wwl8 WWL8 VSS 1.52f
Cw_wwl9 WWL9 VSS 1.52f
Cw_wwl10 WWL10 VSS 1.52f
Cw_wwl11 WWL11 VSS 1.52f
Cw_wwl12 WWL12 VSS 1.52f
Cw_wwl13 WWL13 VSS 1.52f
Cw_wwl14 WWL14 VSS 1.52f
Cw_wwl15 WWL15 VSS 1.52f
.ends column_wires
