* TICER+ tie: leaf A below B, and B below S, both shorts cost 10 fs through 1 ohm
.subckt ticer_plus_tie_a S A B
R1 S B 1
R2 B A 1
C1 A 0 10f
.ends
