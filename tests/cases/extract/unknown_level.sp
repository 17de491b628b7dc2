the nand on pin a's output takes its other input from a latch that no
capture cell sets, so the background leaves that input unknown
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xl1 l1 l2 vdd vss inv
xl2 l2 l1 vdd vss inv
xn qa l1 nz vdd vss nand
.ends
.end
