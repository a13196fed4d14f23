* column: read/write column of nailrf, 16 bitcells over the sense
*.PININFO WBL:B WBLB:B WWL0:I WWL1:I WWL2:I WWL3:I WWL4:I WWL5:I WWL6:I WWL7:I WWL8:I WWL9:I WWL10:I WWL11:I WWL12:I WWL13:I WWL14:I WWL15:I RWL0:I RWL1:I RWL2:I RWL3:I RWL4:I RWL5:I RWL6:I RWL7:I RWL8:I RWL9:I RWL10:I RWL11:I RWL12:I RWL13:I RWL14:I RWL15:I RBL:B RVG:B PRE:I PRE_B:I SE_B:I X:B VDD:B VSS:B
.subckt column WBL WBLB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL RVG PRE PRE_B SE_B X VDD VSS
* cells, row 0 nearest the sense; odd rows mirrored so pairs share the RVG contact
Xc0 WBL WBLB WWL0 RWL0 RBL RVG Q0 QB0 VDD VSS bitcell
Xc1 WBL WBLB WWL1 RWL1 RBL RVG Q1 QB1 VDD VSS bitcell
Xc2 WBL WBLB WWL2 RWL2 RBL RVG Q2 QB2 VDD VSS bitcell
Xc3 WBL WBLB WWL3 RWL3 RBL RVG Q3 QB3 VDD VSS bitcell
Xc4 WBL WBLB WWL4 RWL4 RBL RVG Q4 QB4 VDD VSS bitcell
Xc5 WBL WBLB WWL5 RWL5 RBL RVG Q5 QB5 VDD VSS bitcell
Xc6 WBL WBLB WWL6 RWL6 RBL RVG Q6 QB6 VDD VSS bitcell
Xc7 WBL WBLB WWL7 RWL7 RBL RVG Q7 QB7 VDD VSS bitcell
Xc8 WBL WBLB WWL8 RWL8 RBL RVG Q8 QB8 VDD VSS bitcell
Xc9 WBL WBLB WWL9 RWL9 RBL RVG Q9 QB9 VDD VSS bitcell
Xc10 WBL WBLB WWL10 RWL10 RBL RVG Q10 QB10 VDD VSS bitcell
Xc11 WBL WBLB WWL11 RWL11 RBL RVG Q11 QB11 VDD VSS bitcell
Xc12 WBL WBLB WWL12 RWL12 RBL RVG Q12 QB12 VDD VSS bitcell
Xc13 WBL WBLB WWL13 RWL13 RBL RVG Q13 QB13 VDD VSS bitcell
Xc14 WBL WBLB WWL14 RWL14 RBL RVG Q14 QB14 VDD VSS bitcell
Xc15 WBL WBLB WWL15 RWL15 RBL RVG Q15 QB15 VDD VSS bitcell

* threshold-tracking sense with the RVG release
Xsense RBL RVG PRE PRE_B SE_B X VDD VSS sense
.ends column
