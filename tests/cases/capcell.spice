* known capacitors behind the ports of a latch-shaped cell, for the pin capacitance bench
.subckt capcell Q D GATE VDD VSS
C1 D VSS 2f
C2 GATE VDD 3f
R1 Q VSS 1meg
.ends
