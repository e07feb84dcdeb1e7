* TICER fill-in: an inner node joined to four ports, none of them joined to another
.subckt ticer_fill P1 P2 P3 P4
R1 P1 N 1
R2 P2 N 1
R3 P3 N 1
R4 P4 N 1
C1 N 0 1f
C2 P2 0 1f
C3 P3 0 1f
C4 P4 0 1f
.ends
