* TICER+ spanning tree: A-B and S-B tie within 1e-12 of 100 ohm, so the tree takes A-B by its names
.subckt ticer_plus_triangle S A B
R1 S A 10
R2 A B 100.00000000000005
R3 S B 100
C1 A 0 5f
C2 B 0 20f
.ends
