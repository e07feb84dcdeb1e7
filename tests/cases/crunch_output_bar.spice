* output bar with two drivers: PMOS drain tP, 1 ohm, port Q, 1.2 ohm, NMOS drain tN
.subckt crunch_output_bar Q A VDD VSS
XP tP A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN tN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R1 tP Q 1
R2 Q tN 1.2
C1 tP 0 0.5f
C2 tN 0 0.5f
C3 Q 0 1f
.ends
