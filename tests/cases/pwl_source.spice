PWL data source into a resistor, no PDK
vd d 0 pwl(0 0 30n 0)
r1 d 0 1k
