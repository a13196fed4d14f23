* column_wires stand-in
.subckt column_wires a b
C1 a b 1f
.ends column_wires
