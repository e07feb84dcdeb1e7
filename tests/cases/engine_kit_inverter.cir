sg13_lv inverter on the kit models
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pwl(0 0 0.5n 0 0.55n 1.2 2n 1.2 2.05n 0)
xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
cl out 0 10f
