* a resistor without a value
.subckt elmore_garbled S X
R1 S X one
C1 X 0 10f
.ends
