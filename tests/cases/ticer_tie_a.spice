* TICER tie: two inner nodes of equal time constant, n1 next to P1
.subckt ticer_tie_a P1 P2
R1 P1 n1 1
R2 n1 n2 1
R3 n2 P2 1
C1 n1 0 1f
C2 n2 0 1f
.ends
