****************************************************************
* ideal_inverter_asymmetric.sp  ideal inverter, more input charge rising
****************************************************************
* 5 fF on the input, and a current that adds 2 fF while the input
* rises only, so the rising edge draws 7 fF x 1.8 V and the falling
* edge returns 5 fF x 1.8 V.
.subckt ideal_inverter A Y
C1 A 0 5f
B2 A 0 I=(ddt(V(A)) > 0) ? 2f*ddt(V(A)) : 0
B1 Y 0 V=1.8-V(A)
.ends ideal_inverter
