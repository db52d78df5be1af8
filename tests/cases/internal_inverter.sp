****************************************************************
* internal_inverter.sp  switched inverter with a charged inner node
****************************************************************
* The output branches are those of switch_inverter.sp. Node N follows
* the input through two more 0.1 mS branches, so the supply delivers
* C1*V^2 = 64.8 fJ as the input rises and none as it falls. The leakage
* is 1.8 uA through R1, and 1 uA more through B5 while the input is high.
.subckt internal_inverter A Y VDD VSS
B1 VDD Y I=(V(VDD)-V(Y))*1e-4*(1-V(A,VSS)/1.8)
B2 Y VSS I=(V(Y)-V(VSS))*1e-4*V(A,VSS)/1.8
B3 VDD N I=(V(VDD)-V(N))*1e-4*V(A,VSS)/1.8
B4 N VSS I=(V(N)-V(VSS))*1e-4*(1-V(A,VSS)/1.8)
C1 N VSS 20f
R1 VDD VSS 1Meg
B5 VDD VSS I=1e-6*V(A,VSS)/1.8
.ends internal_inverter
