* the slower sink comes first: A 20 fF, B 10 fF, both behind 1 ohm
.subckt elmore_order_a S A B
R1 S A 1
R2 S B 1
C1 A 0 20f
C2 B 0 10f
.ends
