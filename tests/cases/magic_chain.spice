* series chain with a dangling branch
.subckt chain A B
R1 A n1 10
R2 n1 n2 20
R3 n2 B 30
R4 n2 stub 1meg
C1 B 0 1f
.ends
