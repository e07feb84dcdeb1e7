* the root is the only port
.subckt elmore_no_sink S
R1 S n1 1
C1 n1 0 10f
.ends
