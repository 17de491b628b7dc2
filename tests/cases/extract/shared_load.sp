the inverter on pin a's output drives a nand on the clock net, which stays
in the cut, and an inverter outside it
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xl1 qa la vdd vss inv
xn clk_buf la nz vdd vss nand
xo la lo vdd vss inv
.ends
.end
