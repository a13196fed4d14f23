* nailrf_split: nailrf with one supply port a block group, typed out by cells/gen_nailrf.py
*.PININFO CLK:I RE:I RA0:I RA1:I RA2:I RA3:I WE:I WA0:I WA1:I WA2:I WA3:I D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I D8:I D9:I D10:I D11:I D12:I D13:I D14:I D15:I Q0:O Q1:O Q2:O Q3:O Q4:O Q5:O Q6:O Q7:O Q8:O Q9:O Q10:O Q11:O Q12:O Q13:O Q14:O Q15:O VDD_REG:B VDD_CTRL:B VDD_DEC:B VDD_WL:B VDD_WDRV:B VDD_COL:B VDD_DOUT:B VSS:B
.subckt nailrf_split CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_REG VDD_CTRL VDD_DEC VDD_WL VDD_WDRV VDD_COL VDD_DOUT VSS

* input registers: capture at CLK rise (26 dff)
XREG_RE RE CLK REQ REQ_B VDD_REG VSS dff
XREG_WE WE CLK WEQ WEQ_B VDD_REG VSS dff
XREG_RA0 RA0 CLK RAQ0 RAQ0_B VDD_REG VSS dff
XREG_RA1 RA1 CLK RAQ1 RAQ1_B VDD_REG VSS dff
XREG_RA2 RA2 CLK RAQ2 RAQ2_B VDD_REG VSS dff
XREG_RA3 RA3 CLK RAQ3 RAQ3_B VDD_REG VSS dff
XREG_WA0 WA0 CLK WAQ0 WAQ0_B VDD_REG VSS dff
XREG_WA1 WA1 CLK WAQ1 WAQ1_B VDD_REG VSS dff
XREG_WA2 WA2 CLK WAQ2 WAQ2_B VDD_REG VSS dff
XREG_WA3 WA3 CLK WAQ3 WAQ3_B VDD_REG VSS dff
XREG_D0 D0 CLK DQ0 DQ0_B VDD_REG VSS dff
XREG_D1 D1 CLK DQ1 DQ1_B VDD_REG VSS dff
XREG_D2 D2 CLK DQ2 DQ2_B VDD_REG VSS dff
XREG_D3 D3 CLK DQ3 DQ3_B VDD_REG VSS dff
XREG_D4 D4 CLK DQ4 DQ4_B VDD_REG VSS dff
XREG_D5 D5 CLK DQ5 DQ5_B VDD_REG VSS dff
XREG_D6 D6 CLK DQ6 DQ6_B VDD_REG VSS dff
XREG_D7 D7 CLK DQ7 DQ7_B VDD_REG VSS dff
XREG_D8 D8 CLK DQ8 DQ8_B VDD_REG VSS dff
XREG_D9 D9 CLK DQ9 DQ9_B VDD_REG VSS dff
XREG_D10 D10 CLK DQ10 DQ10_B VDD_REG VSS dff
XREG_D11 D11 CLK DQ11 DQ11_B VDD_REG VSS dff
XREG_D12 D12 CLK DQ12 DQ12_B VDD_REG VSS dff
XREG_D13 D13 CLK DQ13 DQ13_B VDD_REG VSS dff
XREG_D14 D14 CLK DQ14 DQ14_B VDD_REG VSS dff
XREG_D15 D15 CLK DQ15 DQ15_B VDD_REG VSS dff

* phase generator with its register + decoder replica
XCTRL CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD_CTRL VSS ctrl

* row decoders (active-low selects) and wordline drivers
XDEC_R RAQ0 RAQ1 RAQ2 RAQ3 REN RSELB0 RSELB1 RSELB2 RSELB3 RSELB4 RSELB5 RSELB6 RSELB7 RSELB8 RSELB9 RSELB10 RSELB11 RSELB12 RSELB13 RSELB14 RSELB15 VDD_DEC VSS decoder
XDEC_W WAQ0 WAQ1 WAQ2 WAQ3 WEN WSELB0 WSELB1 WSELB2 WSELB3 WSELB4 WSELB5 WSELB6 WSELB7 WSELB8 WSELB9 WSELB10 WSELB11 WSELB12 WSELB13 WSELB14 WSELB15 VDD_DEC VSS decoder
XRWL0 RSELB0 RWL0 VDD_WL VSS wldrv
XRWL1 RSELB1 RWL1 VDD_WL VSS wldrv
XRWL2 RSELB2 RWL2 VDD_WL VSS wldrv
XRWL3 RSELB3 RWL3 VDD_WL VSS wldrv
XRWL4 RSELB4 RWL4 VDD_WL VSS wldrv
XRWL5 RSELB5 RWL5 VDD_WL VSS wldrv
XRWL6 RSELB6 RWL6 VDD_WL VSS wldrv
XRWL7 RSELB7 RWL7 VDD_WL VSS wldrv
XRWL8 RSELB8 RWL8 VDD_WL VSS wldrv
XRWL9 RSELB9 RWL9 VDD_WL VSS wldrv
XRWL10 RSELB10 RWL10 VDD_WL VSS wldrv
XRWL11 RSELB11 RWL11 VDD_WL VSS wldrv
XRWL12 RSELB12 RWL12 VDD_WL VSS wldrv
XRWL13 RSELB13 RWL13 VDD_WL VSS wldrv
XRWL14 RSELB14 RWL14 VDD_WL VSS wldrv
XRWL15 RSELB15 RWL15 VDD_WL VSS wldrv
XWWL0 WSELB0 WWL0 VDD_WL VSS wldrv
XWWL1 WSELB1 WWL1 VDD_WL VSS wldrv
XWWL2 WSELB2 WWL2 VDD_WL VSS wldrv
XWWL3 WSELB3 WWL3 VDD_WL VSS wldrv
XWWL4 WSELB4 WWL4 VDD_WL VSS wldrv
XWWL5 WSELB5 WWL5 VDD_WL VSS wldrv
XWWL6 WSELB6 WWL6 VDD_WL VSS wldrv
XWWL7 WSELB7 WWL7 VDD_WL VSS wldrv
XWWL8 WSELB8 WWL8 VDD_WL VSS wldrv
XWWL9 WSELB9 WWL9 VDD_WL VSS wldrv
XWWL10 WSELB10 WWL10 VDD_WL VSS wldrv
XWWL11 WSELB11 WWL11 VDD_WL VSS wldrv
XWWL12 WSELB12 WWL12 VDD_WL VSS wldrv
XWWL13 WSELB13 WWL13 VDD_WL VSS wldrv
XWWL14 WSELB14 WWL14 VDD_WL VSS wldrv
XWWL15 WSELB15 WWL15 VDD_WL VSS wldrv

* per bit: write driver, column (16 cells + threshold-tracking sense), domino output
XWD0 WBL0 WBLB0 DQ0 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL0 WBL0 WBLB0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL0 RVG0 PRE PRE_B SE_B X0 VDD_COL VSS column
XDO0 X0 PREX_B LAT Q0 VDD_DOUT VSS dout
XWD1 WBL1 WBLB1 DQ1 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL1 WBL1 WBLB1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL1 RVG1 PRE PRE_B SE_B X1 VDD_COL VSS column
XDO1 X1 PREX_B LAT Q1 VDD_DOUT VSS dout
XWD2 WBL2 WBLB2 DQ2 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL2 WBL2 WBLB2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL2 RVG2 PRE PRE_B SE_B X2 VDD_COL VSS column
XDO2 X2 PREX_B LAT Q2 VDD_DOUT VSS dout
XWD3 WBL3 WBLB3 DQ3 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL3 WBL3 WBLB3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL3 RVG3 PRE PRE_B SE_B X3 VDD_COL VSS column
XDO3 X3 PREX_B LAT Q3 VDD_DOUT VSS dout
XWD4 WBL4 WBLB4 DQ4 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL4 WBL4 WBLB4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL4 RVG4 PRE PRE_B SE_B X4 VDD_COL VSS column
XDO4 X4 PREX_B LAT Q4 VDD_DOUT VSS dout
XWD5 WBL5 WBLB5 DQ5 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL5 WBL5 WBLB5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL5 RVG5 PRE PRE_B SE_B X5 VDD_COL VSS column
XDO5 X5 PREX_B LAT Q5 VDD_DOUT VSS dout
XWD6 WBL6 WBLB6 DQ6 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL6 WBL6 WBLB6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL6 RVG6 PRE PRE_B SE_B X6 VDD_COL VSS column
XDO6 X6 PREX_B LAT Q6 VDD_DOUT VSS dout
XWD7 WBL7 WBLB7 DQ7 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL7 WBL7 WBLB7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL7 RVG7 PRE PRE_B SE_B X7 VDD_COL VSS column
XDO7 X7 PREX_B LAT Q7 VDD_DOUT VSS dout
XWD8 WBL8 WBLB8 DQ8 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL8 WBL8 WBLB8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL8 RVG8 PRE PRE_B SE_B X8 VDD_COL VSS column
XDO8 X8 PREX_B LAT Q8 VDD_DOUT VSS dout
XWD9 WBL9 WBLB9 DQ9 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL9 WBL9 WBLB9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL9 RVG9 PRE PRE_B SE_B X9 VDD_COL VSS column
XDO9 X9 PREX_B LAT Q9 VDD_DOUT VSS dout
XWD10 WBL10 WBLB10 DQ10 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL10 WBL10 WBLB10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL10 RVG10 PRE PRE_B SE_B X10 VDD_COL VSS column
XDO10 X10 PREX_B LAT Q10 VDD_DOUT VSS dout
XWD11 WBL11 WBLB11 DQ11 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL11 WBL11 WBLB11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL11 RVG11 PRE PRE_B SE_B X11 VDD_COL VSS column
XDO11 X11 PREX_B LAT Q11 VDD_DOUT VSS dout
XWD12 WBL12 WBLB12 DQ12 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL12 WBL12 WBLB12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL12 RVG12 PRE PRE_B SE_B X12 VDD_COL VSS column
XDO12 X12 PREX_B LAT Q12 VDD_DOUT VSS dout
XWD13 WBL13 WBLB13 DQ13 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL13 WBL13 WBLB13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL13 RVG13 PRE PRE_B SE_B X13 VDD_COL VSS column
XDO13 X13 PREX_B LAT Q13 VDD_DOUT VSS dout
XWD14 WBL14 WBLB14 DQ14 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL14 WBL14 WBLB14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL14 RVG14 PRE PRE_B SE_B X14 VDD_COL VSS column
XDO14 X14 PREX_B LAT Q14 VDD_DOUT VSS dout
XWD15 WBL15 WBLB15 DQ15 WDEN PREW_B VDD_WDRV VSS wdrv
XCOL15 WBL15 WBLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL15 RVG15 PRE PRE_B SE_B X15 VDD_COL VSS column
XDO15 X15 PREX_B LAT Q15 VDD_DOUT VSS dout

* estimated coupling between neighbouring read bitlines (see C_RBL_NEIGHBOUR_FF)
CRBLN0 RBL0 RBL1 0.4f
CRBLN1 RBL1 RBL2 0.4f
CRBLN2 RBL2 RBL3 0.4f
CRBLN3 RBL3 RBL4 0.4f
CRBLN4 RBL4 RBL5 0.4f
CRBLN5 RBL5 RBL6 0.4f
CRBLN6 RBL6 RBL7 0.4f
CRBLN7 RBL7 RBL8 0.4f
CRBLN8 RBL8 RBL9 0.4f
CRBLN9 RBL9 RBL10 0.4f
CRBLN10 RBL10 RBL11 0.4f
CRBLN11 RBL11 RBL12 0.4f
CRBLN12 RBL12 RBL13 0.4f
CRBLN13 RBL13 RBL14 0.4f
CRBLN14 RBL14 RBL15 0.4f
.ends nailrf_split
