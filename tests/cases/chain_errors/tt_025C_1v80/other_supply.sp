inv_4 with one inv_1 load on a 1.25 ps input edge, its output driven past the rails, tt_025C_1v80
* a copy of ../../chain/tt_025C_1v80/inv4_overshoot.sp with a supply that is not the corner's
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vpwr 0 1.75
vin in 0 pwl(0p 0 50p 0 51.25p 1.8 550p 1.8 551.25p 0)
x1 in 0 0 vpwr vpwr n1 sky130_fd_sc_hd__inv_4
xl1_1 n1 0 0 vpwr vpwr l1_1 sky130_fd_sc_hd__inv_1
.tran 1p 1000p
.meas tran delay_n1_fall TRIG v(in) VAL=0.9 RISE=1 TARG v(n1) VAL=0.9 FALL=1
.meas tran slew_n1_fall TRIG v(n1) VAL=1.62 FALL=1 TARG v(n1) VAL=0.18 FALL=1
.meas tran delay_n1_rise TRIG v(in) VAL=0.9 FALL=1 TARG v(n1) VAL=0.9 RISE=1
.meas tran slew_n1_rise TRIG v(n1) VAL=0.18 RISE=1 TARG v(n1) VAL=1.62 RISE=1
.meas tran peak_n1 MAX v(n1)
.meas tran trough_n1 MIN v(n1)
.end
