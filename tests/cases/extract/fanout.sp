three pins, a and c with one inverter on their flip-flop's output, b with two
.include cells.inc
.subckt top a b c clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xfb b qb clk_buf vdd vss dff
xfc c qc clk_buf vdd vss dff
xla qa la vdd vss inv
xlb1 qb lb1 vdd vss inv
xlb2 qb lb2 vdd vss inv
xlc qc lc vdd vss inv
.ends
.end
