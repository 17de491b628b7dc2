inverter at a temperature of its own
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
vdd vpwr 0 1.8
vin in 0 pwl(0 0 10p 0 30p 1.8)
x1 in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
.tran 1p 100p
.end
