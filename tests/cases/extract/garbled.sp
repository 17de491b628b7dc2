a macro whose inverter has a width that is no number
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xbad qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=1x5 l=0.15
.ends
.end
