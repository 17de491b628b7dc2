garbled deck: resistor without a value
V1 in 0 1
R1 in out 1k
* the card below has lost its value
R2 out 0
.op
.end
