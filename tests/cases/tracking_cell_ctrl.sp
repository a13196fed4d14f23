* ctrl stand-in
.subckt ctrl CLK VDD VSS
R1 CLK VSS 1k
.ends ctrl
