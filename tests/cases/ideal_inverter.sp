****************************************************************
* ideal_inverter.sp  ideal inverter with 5 fF on its input
****************************************************************
.subckt ideal_inverter A Y
C1 A 0 5f
B1 Y 0 V=1.8-V(A)
.ends ideal_inverter
