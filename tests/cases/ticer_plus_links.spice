* random mesh net: links carry current, so the tree booking alone understates the first-moment change
.subckt rnd118 S P0 P1 P2 P3 P4 P5 AGG
R0 S n4 1.72303
R1 n4 P3 0.192615
R2 n4 n9 26.0185
R3 n9 n11 0.0139387
R4 n11 n13 28.5195
R5 n13 P2 18.948
R6 n4 P1 0.169798
R7 P1 n8 11.2607
R8 S n15 1.62227
R9 S n12 3.75813
R10 n15 n1 26.976
R11 n15 n6 2.82082
R12 n6 n0 0.0869946
R13 n12 n7 3.15207
R14 n0 n10 14.7681
R15 S P5 0.16745
R16 n4 n2 2.85188
R17 n9 n14 1.36022
R18 n0 n3 2.11229
R19 n2 n5 5.7964
R20 n5 P0 2.73467
R21 P2 P4 0.220958
R22 n10 n6 7.37279
R23 n13 n15 0.355963
R24 n6 P4 0.122445
C0 S 0 0.0426838f
C1 P0 0 4.27232f
CC1 P0 AGG 0.775335f
C2 P1 0 0.0894422f
C3 P2 0 0.155777f
CC3 P2 AGG 0.815164f
C4 P3 0 1.62739f
C5 P4 0 0.0127569f
C6 P5 0 0.0105898f
C7 n0 0 2.81444f
CC7 n0 AGG 0.645202f
C8 n1 0 0.138426f
C9 n2 0 1.68653f
C10 n3 0 0.0495311f
C11 n4 0 0.260198f
CC11 n4 AGG 0.757769f
C12 n5 0 1.39855f
C13 n6 0 0.477817f
C14 n7 0 0.374587f
C15 n8 0 0.0125311f
CC15 n8 AGG 0.162676f
C16 n9 0 0.0154129f
C17 n10 0 2.93409f
C18 n11 0 0.112543f
CC18 n11 AGG 0.0171283f
C19 n12 0 0.195506f
C20 n13 0 2.13103f
C21 n14 0 0.224858f
C22 n15 0 3.85639f
CC22 n15 AGG 0.0351584f
.ends
