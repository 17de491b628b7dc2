three pins, a and c with two inverters on their flip-flop's output, b with one
.include cells.inc
.subckt top a b c clk vdd vss
xclk clk clk_buf vdd vss clkbuf
xfa a qa clk_buf vdd vss dff
xfb b qb clk_buf vdd vss dff
xfc c qc clk_buf vdd vss dff
xla1 qa la1 vdd vss inv
xla2 qa la2 vdd vss inv
xlb qb lb vdd vss inv
xlc1 qc lc1 vdd vss inv
xlc2 qc lc2 vdd vss inv
.ends
.end
