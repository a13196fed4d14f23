* sense_wires: wire loads of the drawn sense's inner nodes, for its schematic
*.PININFO U:B Y:B N1:B VSS:B
.subckt sense_wires U Y N1 VSS
* placed on a schematic column's sense (INSTANCE.xsense.u, .y and .n1) by the loop and tracking
* benches; an extracted column carries its own. Each value is every capacitor on the net in
* `signoff extract signoff/column.toml column` at 13addb7, taken to VSS: the couplings (u to G10
* 3.8 fF and to RBL 1.5 fF, y to G10 3.8 fF and to n1 1.7 fF, n1 to RBL 1.4 fF) are lumped
Cw_u  U  VSS 16.7f
Cw_y  Y  VSS 12.5f
Cw_n1 N1 VSS 7.5f
.ends sense_wires
