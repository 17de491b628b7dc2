Two Level Buffer
.include "Inverter_Cells.inc"
.subckt buf in out vdd
x1 in mid vdd inv
x2 mid out vdd inv
rleak mid gnd 1meg
.ends buf
vdd vdd 0 1.8
vin a 0 0
xb a y vdd buf
cload y 0 1f
.end
