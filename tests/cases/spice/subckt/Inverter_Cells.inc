* inverter with a resistor between its drains and its output
.subckt inv in out vdd
xn drain in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp drain in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
rs drain out 10
.ends
