* resistor_models.spice  two metal resistor models and a subcircuit
.param tc1m1 = 3.179e-3
.param tc2m1 = 3.094e-7 rshm1 = {0.124+0.0}
.model case_m1 r tc1 = {tc1m1} tc2 = {tc2m1}
+ rsh = {rshm1} tref = 30
.model case_m2 r tc1 = 3.2e-3 tc2 = {unknown_parameter} tref = 30
.subckt case_rpara 1 2
.param R=0 w=0 l=0 TC1=0.00353 TC2=0
R1 1 2 R=r TC1=TC1 TC2=TC2
.ends case_rpara
