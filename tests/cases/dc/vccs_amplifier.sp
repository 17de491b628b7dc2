transconductance amplifier with a gain of -10
v1 in 0 dc 1
* 2 S times v(in) drawn from out to ground
g1 out 0 in 0 2
rload out 0 5
.op
.end
