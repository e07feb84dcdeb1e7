* TICER+ tie: the names of ticer_plus_tie_a swapped, leaf B below A
.subckt ticer_plus_tie_b S A B
R1 S A 1
R2 A B 1
C1 B 0 10f
.ends
