* a resistor line that lost its value
.subckt crunch_garbled S A
R1 S A
C1 A 0 1f
.ends
