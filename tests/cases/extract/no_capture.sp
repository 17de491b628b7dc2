pin a drives an inverter before any capture cell
.include cells.inc
.subckt top a b clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xia a ab vdd vss inv
xfa ab qa clk_buf vdd vss dff
xfb b qb clk_buf vdd vss dff
.ends
.end
