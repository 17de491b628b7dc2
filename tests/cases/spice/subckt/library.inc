r2 a 0 2k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
