diode with a model nobody defined
v1 in 0 1
r1 in a 1k
d1 a 0 nomodel
