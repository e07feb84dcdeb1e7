* output net with two drivers: the wider PMOS drain roots the tree, the NMOS drain hangs on 20 ohm
.subckt crunch_two_drivers Q A VDD VSS
XP Q.t0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN Q.t1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R1 Q.t0 Q 1
R2 Q Q.t1 20
C1 Q.t1 VSS 0.1f
C2 Q VSS 1f
.ends
