* five resistors in an unbalanced bridge
.subckt bridge A B
R1 A n1 0.1k
R2 n1 B 200
R3 A n2 300
R4 n2 B 0.4K
R5 n1 n2 5e2
C1 n1 0 1.5f
C2 n2 0 2.5F
.ends
