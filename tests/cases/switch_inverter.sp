****************************************************************
* switch_inverter.sp  switched-conductance inverter with leakage
****************************************************************
* Each output branch is a 0.1 mS conductance scaled by the input, so
* every coulomb on the load comes through VDD. The leakage is 1.8 uA
* through R1, and 1 uA more through B3 while the input is high, when
* the input source also drives 1 uA through R2.
.subckt switch_inverter A Y VDD VSS
B1 VDD Y I=(V(VDD)-V(Y))*1e-4*(1-V(A,VSS)/1.8)
B2 Y VSS I=(V(Y)-V(VSS))*1e-4*V(A,VSS)/1.8
R1 VDD VSS 1Meg
B3 VDD VSS I=1e-6*V(A,VSS)/1.8
R2 A VSS 1.8Meg
.ends switch_inverter
