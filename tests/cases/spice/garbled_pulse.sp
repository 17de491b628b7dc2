deck with a garbled pulse source
VDD vdd 0 1.8
R1 vdd out 1k
VIN in 0 dc 0
+ pulse(0 1.8 1x0p 20p 20p 1n 2n)
R2 in out 1k
.tran 1p 5n
.end
