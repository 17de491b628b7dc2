pin a is the data of two capture cells
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa1 a qa1 clk_buf vdd vss dff
xfa2 a qa2 clk_buf vdd vss dff
.ends
.end
