****************************************************************
* resistor_follower.sp  input-selected resistors, non-inverting
****************************************************************
* A high input joins Y to VDD through 10 kohm, a low input joins it to
* VSS through 4 kohm. At either rail the selected branch is exactly
* that resistor and the other branch carries no current. R1 gives the
* supply a leakage current.
.subckt resistor_follower A Y VDD VSS
B1 VDD Y I=(V(VDD)-V(Y))/10k*V(A,VSS)/1.8
B2 Y VSS I=(V(Y)-V(VSS))/4k*(1-V(A,VSS)/1.8)
R1 VDD VSS 1Meg
.ends resistor_follower
