* sense_wires stand-in
.subckt sense_wires U Y N1 VSS
C1 U VSS 1f
.ends sense_wires
