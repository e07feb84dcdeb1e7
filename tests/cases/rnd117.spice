.subckt rnd117 S P0 P1 P2 P3 P4 AGG
R0 S n7 35.264
R1 n7 P2 36.9349
R2 P2 n0 18.3672
R3 n7 P0 17.5117
R4 P2 n10 18.2955
R5 n0 n6 20.2413
R6 S n1 7.02978
R7 n10 P1 0.0640151
R8 n10 n9 36.0389
R9 P0 n8 1.20031
R10 S P3 0.6418
R11 n7 n2 8.48607
R12 P1 n3 13.4331
R13 n0 n5 5.02792
R14 n1 n4 12.36
R15 P3 n11 22.8044
R16 S P4 0.138567
R17 n6 n10 1.49826
C0 S 0 0.0137776f
C1 P0 0 0.336297f
CC1 P0 AGG 0.242655f
C2 P1 0 1.96992f
CC2 P1 AGG 0.631959f
C3 P2 0 3.20821f
C4 P3 0 3.37748f
C5 P4 0 3.3868f
CC5 P4 AGG 0.0103263f
C6 n0 0 2.58643f
CC6 n0 AGG 0.503084f
C7 n1 0 0.212926f
C8 n2 0 0.0196438f
C9 n3 0 0.265994f
C10 n4 0 0.806894f
C11 n5 0 0.035998f
C12 n6 0 1.37772f
C13 n7 0 0.111557f
C14 n8 0 0.623916f
C15 n9 0 0.0139899f
CC15 n9 AGG 0.978773f
C16 n10 0 0.124737f
C17 n11 0 1.11148f
.ends
