****************************************************************
* continued_subckt.spice  .subckt lines continued past the parameters
****************************************************************
.subckt cont_inv A VDD VSS
+ Y W=1u L=0.15u
+ M=2
R1 A Y 1k
.ends
.subckt cont_buf A X w = 2u
+ VDD VSS
R1 A X 1k
.ends
