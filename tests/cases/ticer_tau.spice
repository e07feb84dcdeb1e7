* TICER threshold: the inner node has 10 fF over 0.02 S, 0.5 ps
.subckt ticer_tau P1 P2
R1 P1 n1 100
R2 n1 P2 100
C1 n1 0 10f
C2 P2 0 1f
.ends
