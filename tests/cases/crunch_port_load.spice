* output net: drain terminal, 40 ohm of wire, port Q with 0.5 fF
.subckt crunch_port_load Q VSS
X0 Q.t0 VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R1 Q.t0 Q 40
C1 Q 0 0.5f
.ends
