* crunched sg13g2_dfrbp_1 whose resistor on CLK lost its value
.subckt sg13g2_dfrbp_1 D Q CLK VSS RESET_B Q_N VDD
R1 CLK CLK.n0
C1 CLK.n0 VSS 1f
.ends
