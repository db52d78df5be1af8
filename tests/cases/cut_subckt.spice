****************************************************************
* cut_subckt.spice  a two-port cell and a one-port cell
****************************************************************
.subckt good_inv A Y
R1 A Y 1k
.ends
.subckt cut_inv A
R1 A 0 1k
.ends
