exponential diode behind a step that lands on the last time step
vh h 0 2
b2 in 0 v = time > 2.995n ? v(h) : 0
r1 in a 1k
b1 a 0 i = 1e-14*exp(v(a)/0.025)
