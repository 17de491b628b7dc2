pin a's flip-flop drives an inverter, which drives one more inverter of two
fingers
.include cells.inc
.subckt top a clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xl1 qa la vdd vss inv
xl2 la lz vdd vss inv
xl3 la lz2 vdd vss inv
.ends
.end
