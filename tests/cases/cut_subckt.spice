* netlist with a cut .subckt line
.subckt good_inv A Y
R1 A Y 1k
.ends
.subckt cut_inv A
R1 A 0 1k
.ends
