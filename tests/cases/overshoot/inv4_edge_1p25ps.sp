inv_4 with one inv_1 load on a 1.25 ps input edge at ff_100C_1v65, its output driven past both rails
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vpwr 0 1.65
vin in 0 pwl(0p 0 50p 0 51.25p 1.65 550p 1.65 551.25p 0)
x1 in 0 0 vpwr vpwr n1 sky130_fd_sc_hd__inv_4
xl1_1 n1 0 0 vpwr vpwr l1_1 sky130_fd_sc_hd__inv_1
.tran 1p 1000p
* ngspice-45 with the kit's ff models at 100 C peaks at 2.528 V and dips to -0.852 V
.meas tran above_rail WHEN v(n1)=2.4 RISE=1
.meas tran below_rail WHEN v(n1)=-0.7 FALL=1
.end
