* two-stage ladder: 100 ohm to M with 10 fF, then 200 ohm to X with 20 fF
.subckt elmore_ladder S M X
R1 S M 100
R2 M X 200
C1 M 0 10f
C2 X 0 20f
.ends
