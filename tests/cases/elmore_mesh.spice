* one loop: S to A 1 ohm, S to B 2 ohm, A to B 1 ohm; A 10 fF, B 20 fF
.subckt elmore_mesh S A B
R1 S A 1
R2 S B 2
R3 A B 1
C1 A 0 10f
C2 B 0 20f
.ends
