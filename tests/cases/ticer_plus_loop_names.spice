* loop whose largest resistor joins the two names that sort first
.subckt ticer_plus_loop_names S a b
R1 a b 10
R2 a S 2
R3 b S 3
C1 a 0 1f
C2 b 0 1f
.ends
