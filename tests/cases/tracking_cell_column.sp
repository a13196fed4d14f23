* column stand-in
.subckt column a b
R1 a b 1
.ends column
