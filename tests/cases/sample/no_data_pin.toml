name = "no_data_pin"
corners = ["tt_025C_1v80"]
output = "build/lib"

[[cell]]
name = "sky130_fd_sc_hd__dfxtp_1"
inputs = ["CLK", "D"]
outputs = [{ name = "Q", function = "IQ" }]
arcs = [{ from = "CLK", to = "Q", sense = "non_unate", type = "rising_edge" }]
