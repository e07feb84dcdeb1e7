* node Y carries a capacitor but no resistor to the rest of the net
.subckt elmore_floating S X
R1 S X 1
C1 X 0 10f
C2 Y 0 10f
.ends
