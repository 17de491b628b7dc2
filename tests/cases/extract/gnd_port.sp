an inverter's gnd port reached by a net that is not ground
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xla qa la vdd vss2 inv
.ends
.end
