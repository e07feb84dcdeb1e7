* the slower sink comes last: A 10 fF, B 20 fF, both behind 1 ohm
.subckt elmore_order_b S A B
R1 S A 1
R2 S B 1
C1 A 0 10f
C2 B 0 20f
.ends
