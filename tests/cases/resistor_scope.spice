* resistor_scope.spice  comments, subcircuit scope and a garbled coefficient
.subckt case_local 1 2
.param tc1_local=0.004 TC1=0.00353
R1 1 2 r=1 tc1=TC1
.ends case_local
.param tc2glob = 1.5e-7
.subckt case_plain 1 2
.param w=1 l=1
R1 1 2 r=1
.ends case_plain
.model case_m3 r tc1 = 3.1e-3 tref = 25 $ tc2 = 5e-6 in the older deck
.model case_m4 r tc1 = {tc1_local} tc2 = 0
.model case_m5 r tc1 = 3.2e-3 tc2 = {tc2glob}
.model case_m6 r tc1 = 3.2e-3x tc2 = 0
