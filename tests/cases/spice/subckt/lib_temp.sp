Library And Temperature
.lib "../Models/Kit.lib.spice" TT
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
v1 a 0 1
r1 a 0 1k
.end
