diode whose operating point is found by gmin stepping
v1 in 0 5
r1 in a 1
d1 a 0 dmod
.model dmod d is=1e-14
.options noopiter
