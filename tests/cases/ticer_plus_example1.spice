* Example 1 of "Aggressive Crunching of Extracted RC Netlists", slides 12 to 17
* source S, sinks A to I of 10 fF, inner nodes n0 to n3 of 1 fF, every resistor 1 ohm
.subckt ticer_plus_example1 S A B C D E F G H I
R1 S n0 1
R2 n0 n1 1
R3 n0 n2 1
R4 n0 n3 1
R5 n1 A 1
R6 n1 B 1
R7 n1 C 1
R8 n2 D 1
R9 n2 E 1
R10 n2 F 1
R11 n3 G 1
R12 n3 H 1
R13 n3 I 1
C1 A 0 10f
C2 B 0 10f
C3 C 0 10f
C4 D 0 10f
C5 E 0 10f
C6 F 0 10f
C7 G 0 10f
C8 H 0 10f
C9 I 0 10f
C10 n0 0 1f
C11 n1 0 1f
C12 n2 0 1f
C13 n3 0 1f
.ends
