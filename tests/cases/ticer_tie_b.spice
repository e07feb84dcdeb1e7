* TICER tie: the names of ticer_tie_a swapped, n1 next to P2
.subckt ticer_tie_b P1 P2
R1 P1 n2 1
R2 n2 n1 1
R3 n1 P2 1
C1 n2 0 1f
C2 n1 0 1f
.ends
