* hand net for the reader
* second comment line

.SUBCKT inv_rc IN OUT vdd VSS
XP1 OUT.t0 IN.t0 VDD VDD sg13_lv_pmos W=1.12U
+ L=0.13u ng=1   $ one finger
XN1 out.t1 in.t0 vss vss sg13_lv_nmos w = 0.74u l=130N
* a comment between a line and its continuation
+ m=1
R1 in in.t0 12.5  ; gate wire
r2 OUT Out.T0 1.5k
R3 out OUT.t1 2MEG
C1 IN.t0 vss 10fF
c2 OUT.T0 VSS 0.1626p
C3 out.t1 0 60.89999f
VTIE OUT out.n0 dc 0
V2 vdd vss 1.2
.ends inv_rc

.subckt load A
C1 A 0 1e-15
.ENDS

Rtop a b 1
