* din: data register and write driver of one column
*.PININFO D:I CLK:I WDEN:I PREW_B:I WBL:B WBLB:B VDD:B VSS:B
.subckt din D CLK WDEN PREW_B WBL WBLB VDD VSS
* capture D at CLK rise; its complement output is left unloaded
XREG D CLK DQ DQB VDD VSS dff

* drive WBL or WBLB low while WDEN is high, precharge both while PREW_B is low
XWD WBL WBLB DQ WDEN PREW_B VDD VSS wdrv
.ends din
