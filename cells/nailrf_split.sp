* nailrf_split: nailrf with one supply port a block group, typed out by cells/gen_nailrf.py
*.PININFO CLK:I RE:I RA0:I RA1:I RA2:I RA3:I WE:I WA0:I WA1:I WA2:I WA3:I D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I D8:I D9:I D10:I D11:I D12:I D13:I D14:I D15:I Q0:O Q1:O Q2:O Q3:O Q4:O Q5:O Q6:O Q7:O Q8:O Q9:O Q10:O Q11:O Q12:O Q13:O Q14:O Q15:O VDD_REG:B VDD_DIN:B VDD_CTRL:B VDD_PRE:B VDD_ROW:B VDD_COL:B VDD_DOUT:B VSS:B
.subckt nailrf_split CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_REG VDD_DIN VDD_CTRL VDD_PRE VDD_ROW VDD_COL VDD_DOUT VSS

* enable and address registers: capture at CLK rise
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

* phase generator with its register + decoder replica
XCTRL CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD_CTRL VSS ctrl

* predecoders, read and write
XPRE_R RAQ0 RAQ1 RAQ2 RAQ3 RP0_0 RP0_1 RP0_2 RP0_3 RP1_0 RP1_1 RP1_2 RP1_3 VDD_PRE VSS predec
XPRE_W WAQ0 WAQ1 WAQ2 WAQ3 WP0_0 WP0_1 WP0_2 WP0_3 WP1_0 WP1_1 WP1_2 WP1_3 VDD_PRE VSS predec

* row drivers: row r takes P0_(r mod 4) and P1_(r div 4) of each predecoder
XROW0 RP0_0 RP1_0 REN WP0_0 WP1_0 WEN RWL0 WWL0 VDD_ROW VSS rowdrv
XROW1 RP0_1 RP1_0 REN WP0_1 WP1_0 WEN RWL1 WWL1 VDD_ROW VSS rowdrv
XROW2 RP0_2 RP1_0 REN WP0_2 WP1_0 WEN RWL2 WWL2 VDD_ROW VSS rowdrv
XROW3 RP0_3 RP1_0 REN WP0_3 WP1_0 WEN RWL3 WWL3 VDD_ROW VSS rowdrv
XROW4 RP0_0 RP1_1 REN WP0_0 WP1_1 WEN RWL4 WWL4 VDD_ROW VSS rowdrv
XROW5 RP0_1 RP1_1 REN WP0_1 WP1_1 WEN RWL5 WWL5 VDD_ROW VSS rowdrv
XROW6 RP0_2 RP1_1 REN WP0_2 WP1_1 WEN RWL6 WWL6 VDD_ROW VSS rowdrv
XROW7 RP0_3 RP1_1 REN WP0_3 WP1_1 WEN RWL7 WWL7 VDD_ROW VSS rowdrv
XROW8 RP0_0 RP1_2 REN WP0_0 WP1_2 WEN RWL8 WWL8 VDD_ROW VSS rowdrv
XROW9 RP0_1 RP1_2 REN WP0_1 WP1_2 WEN RWL9 WWL9 VDD_ROW VSS rowdrv
XROW10 RP0_2 RP1_2 REN WP0_2 WP1_2 WEN RWL10 WWL10 VDD_ROW VSS rowdrv
XROW11 RP0_3 RP1_2 REN WP0_3 WP1_2 WEN RWL11 WWL11 VDD_ROW VSS rowdrv
XROW12 RP0_0 RP1_3 REN WP0_0 WP1_3 WEN RWL12 WWL12 VDD_ROW VSS rowdrv
XROW13 RP0_1 RP1_3 REN WP0_1 WP1_3 WEN RWL13 WWL13 VDD_ROW VSS rowdrv
XROW14 RP0_2 RP1_3 REN WP0_2 WP1_3 WEN RWL14 WWL14 VDD_ROW VSS rowdrv
XROW15 RP0_3 RP1_3 REN WP0_3 WP1_3 WEN RWL15 WWL15 VDD_ROW VSS rowdrv

* per bit: data register and write driver, column (16 cells + threshold-tracking sense),
* output
XDIN0 D0 CLK WDEN PREW_B WBL0 WBLB0 VDD_DIN VSS din
XCOL0 WBL0 WBLB0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL0 RVG0 PRE PRE_B SE_B X0 VDD_COL VSS column
XDO0 X0 PREX_B LAT Q0 VDD_DOUT VSS dout
XDIN1 D1 CLK WDEN PREW_B WBL1 WBLB1 VDD_DIN VSS din
XCOL1 WBL1 WBLB1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL1 RVG1 PRE PRE_B SE_B X1 VDD_COL VSS column
XDO1 X1 PREX_B LAT Q1 VDD_DOUT VSS dout
XDIN2 D2 CLK WDEN PREW_B WBL2 WBLB2 VDD_DIN VSS din
XCOL2 WBL2 WBLB2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL2 RVG2 PRE PRE_B SE_B X2 VDD_COL VSS column
XDO2 X2 PREX_B LAT Q2 VDD_DOUT VSS dout
XDIN3 D3 CLK WDEN PREW_B WBL3 WBLB3 VDD_DIN VSS din
XCOL3 WBL3 WBLB3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL3 RVG3 PRE PRE_B SE_B X3 VDD_COL VSS column
XDO3 X3 PREX_B LAT Q3 VDD_DOUT VSS dout
XDIN4 D4 CLK WDEN PREW_B WBL4 WBLB4 VDD_DIN VSS din
XCOL4 WBL4 WBLB4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL4 RVG4 PRE PRE_B SE_B X4 VDD_COL VSS column
XDO4 X4 PREX_B LAT Q4 VDD_DOUT VSS dout
XDIN5 D5 CLK WDEN PREW_B WBL5 WBLB5 VDD_DIN VSS din
XCOL5 WBL5 WBLB5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL5 RVG5 PRE PRE_B SE_B X5 VDD_COL VSS column
XDO5 X5 PREX_B LAT Q5 VDD_DOUT VSS dout
XDIN6 D6 CLK WDEN PREW_B WBL6 WBLB6 VDD_DIN VSS din
XCOL6 WBL6 WBLB6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL6 RVG6 PRE PRE_B SE_B X6 VDD_COL VSS column
XDO6 X6 PREX_B LAT Q6 VDD_DOUT VSS dout
XDIN7 D7 CLK WDEN PREW_B WBL7 WBLB7 VDD_DIN VSS din
XCOL7 WBL7 WBLB7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL7 RVG7 PRE PRE_B SE_B X7 VDD_COL VSS column
XDO7 X7 PREX_B LAT Q7 VDD_DOUT VSS dout
XDIN8 D8 CLK WDEN PREW_B WBL8 WBLB8 VDD_DIN VSS din
XCOL8 WBL8 WBLB8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL8 RVG8 PRE PRE_B SE_B X8 VDD_COL VSS column
XDO8 X8 PREX_B LAT Q8 VDD_DOUT VSS dout
XDIN9 D9 CLK WDEN PREW_B WBL9 WBLB9 VDD_DIN VSS din
XCOL9 WBL9 WBLB9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL9 RVG9 PRE PRE_B SE_B X9 VDD_COL VSS column
XDO9 X9 PREX_B LAT Q9 VDD_DOUT VSS dout
XDIN10 D10 CLK WDEN PREW_B WBL10 WBLB10 VDD_DIN VSS din
XCOL10 WBL10 WBLB10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL10 RVG10 PRE PRE_B SE_B X10 VDD_COL VSS column
XDO10 X10 PREX_B LAT Q10 VDD_DOUT VSS dout
XDIN11 D11 CLK WDEN PREW_B WBL11 WBLB11 VDD_DIN VSS din
XCOL11 WBL11 WBLB11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL11 RVG11 PRE PRE_B SE_B X11 VDD_COL VSS column
XDO11 X11 PREX_B LAT Q11 VDD_DOUT VSS dout
XDIN12 D12 CLK WDEN PREW_B WBL12 WBLB12 VDD_DIN VSS din
XCOL12 WBL12 WBLB12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL12 RVG12 PRE PRE_B SE_B X12 VDD_COL VSS column
XDO12 X12 PREX_B LAT Q12 VDD_DOUT VSS dout
XDIN13 D13 CLK WDEN PREW_B WBL13 WBLB13 VDD_DIN VSS din
XCOL13 WBL13 WBLB13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL13 RVG13 PRE PRE_B SE_B X13 VDD_COL VSS column
XDO13 X13 PREX_B LAT Q13 VDD_DOUT VSS dout
XDIN14 D14 CLK WDEN PREW_B WBL14 WBLB14 VDD_DIN VSS din
XCOL14 WBL14 WBLB14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL14 RVG14 PRE PRE_B SE_B X14 VDD_COL VSS column
XDO14 X14 PREX_B LAT Q14 VDD_DOUT VSS dout
XDIN15 D15 CLK WDEN PREW_B WBL15 WBLB15 VDD_DIN VSS din
XCOL15 WBL15 WBLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL15 RVG15 PRE PRE_B SE_B X15 VDD_COL VSS column
XDO15 X15 PREX_B LAT Q15 VDD_DOUT VSS dout
.ends nailrf_split
