resistor line without its second node
v1 in 0 1
r1 in
c1 in 0 1p
