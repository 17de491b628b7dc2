name = "bad_sense"
corners = ["tt_025C_1v80"]
output = "build/lib"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
outputs = [{ name = "Y", function = "(!A)" }]
arcs = [{ from = "A", to = "Y", sense = "inverting" }]
