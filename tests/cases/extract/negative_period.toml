name = "Top"
spice = "${WINDOWFIT_TEST_CASES}/fanout.sp"
lef = "$WINDOWFIT_TEST_CASES/fanout.lef"
liberty = "fanout.lib"
corners = ["tt_025C_1v80"]
output = "build/paths"

[power]
supply = "VDD"
ground = "vss"

[[clock]]
pin = "CLK"
port = 0

[capture]
cell = "dff"
data = "D"
clock = "CLK"
output = "Q"

[stimulus]
transition = 0.005
period = -2.5
step = 0.002

[checks]
merge = ["a_c"]
depth = ["b"]
