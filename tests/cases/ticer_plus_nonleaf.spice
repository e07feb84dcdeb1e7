* TICER+ short of a resistor that has children below it
.subckt ticer_plus_nonleaf S B X Y
R1 S B 0.01
R2 B X 1
R3 B Y 1
C1 B 0 1f
C2 X 0 10f
C3 Y 0 10f
.ends
