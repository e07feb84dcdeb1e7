setup and hold of sg13g2_sdfbbp_1 at SCE in !SCE@D=1,SCD=0, observed at Q
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include netlist/sg13g2_sdfbbp_1.spice
.options itl1=100 itl2=50 itl4=10 reltol=0.001 method=gear minbreak=1e-15
.temp 25
vvdd vdd 0 1.2e0
vvss vss 0 0e0
vclk clk 0 pulse(0e0 1.2e0 1.1985e-9 1.61e-10 1.61e-10 1.30116e-9 2.40216e-9)
vd d 0 pulse(1.2e0 1.2e0 0e0 1e-12 1e-12 1e0 2e0)
vreset_b reset_b 0 pulse(0e0 1.2e0 2e-10 2e-11 2e-11 1e0 2e0)
vscd scd 0 pulse(0e0 0e0 0e0 1e-12 1e-12 1e0 2e0)
vsce sce 0 pwl(0e0 1.2e0 7.155e-10 1.2e0 7.465e-10 0e0 1.8115e-9 0e0 1.8425e-9 1.2e0 2.92166e-9 1.2e0 2.95266e-9 0e0 5.51982e-9 0e0 5.55082e-9 1.2e0 6.61582e-9 1.2e0 6.64682e-9 0e0 7.54548e-9 0e0)
vset_b set_b 0 pulse(1.2e0 1.2e0 0e0 1e-12 1e-12 1e0 2e0)
xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cload q 0 2.34e-14
.end
