* one resistor and one capacitor: R 1 kohm, C 10 fF
.subckt elmore_one_rc S X
R1 S X 1k
C1 X 0 10f
.ends
