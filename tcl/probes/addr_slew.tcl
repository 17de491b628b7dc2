# slew that one sky130_fd_sc_hd__buf_1 puts on the eight addr0 pins of the
# 1 KB macro at a corner; the macro's constraint grid ends at 40 ps
# run from the project root: CORNER=ss_n40C_1v28 sta -no_init -exit tcl/probes/addr_slew.tcl
set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "ss_n40C_1v28"}]
set kit $::env(PDK_ROOT)/sky130A/libs.ref

read_liberty $kit/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner}.lib
read_liberty $kit/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib
read_verilog tests/cases/sta/addr_driver.v
link_design addr_driver

create_clock -name clk -period 100 [get_ports clk]
set_input_transition 0.1 [all_inputs]

set pin [get_pins {mem/addr0[0]}]
puts "corner = $corner"
puts "addr0_slew_ns = [format %.3f [get_property $pin slew_max]]"
puts "grid_end_ns = 0.040"
exit
