setup of sg13g2_dfrbp_1 at D, measured twice
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include netlist/sg13g2_dfrbp_1.spice
.options itl1=100 itl2=50 itl4=10 reltol=0.001 method=gear minbreak=1e-15
.temp 25
vvdd vdd 0 1.2e0
vvss vss 0 0e0
vclk clk 0 pulse(0e0 1.2e0 1.1985e-9 1.61e-10 1.61e-10 1.30116e-9 2.40216e-9)
vd d 0 pwl(0e0 0e0 1.2223e-9 0e0 1.25165e-9 1.1361290322580648e0 1.281e-9 0e0 2.92166e-9 0e0 2.95266e-9 1.2e0 5.51982e-9 1.2e0 5.55082e-9 0e0 6.61582e-9 0e0 6.64682e-9 1.2e0 7.54548e-9 1.2e0)
vreset_b reset_b 0 pulse(0e0 1.2e0 2e-10 2e-11 2e-11 1e0 2e0)
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cload q 0 2.34e-14
.end
