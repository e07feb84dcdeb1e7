* TICER on an inner node of degree 3 with a coupling capacitor to another net
.subckt ticer_star P1 P2 P3 Z
R1 P1 N 1
R2 P2 N 2
R3 P3 N 4
C1 N 0 3f
C2 N Z 1f
C3 P3 0 1f
C4 Z 0 2f
.ends
