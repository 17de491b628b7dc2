# windowfit map runs this with yosys -c in the run folder, where it has
# written abc_cells.lib, and passes the other inputs in the environment
foreach name {LIBERTY DESIGN TOP CELLS KIT_LIBERTY} {
    if {![info exists ::env(WINDOWFIT_MAP_$name)]} {
        error "WINDOWFIT_MAP_$name is not set"
    }
}
set liberty $::env(WINDOWFIT_MAP_LIBERTY)
set design $::env(WINDOWFIT_MAP_DESIGN)
set top $::env(WINDOWFIT_MAP_TOP)
set cells [split $::env(WINDOWFIT_MAP_CELLS)]
set kit_liberty $::env(WINDOWFIT_MAP_KIT_LIBERTY)
set depth 5

# mapping
yosys read_liberty -lib $liberty
yosys read_verilog -sv $design
yosys synth -top $top -flatten
yosys check -assert
yosys design -save generic
yosys dfflibmap -liberty $liberty
yosys abc -liberty abc_cells.lib
yosys opt_clean
yosys stat
yosys write_verilog -noattr mapped.v
yosys write_json mapped.json

# cell functions against the kit's
# The SAT models behind the equiv passes ignore which clock edge a flip-flop
# takes, so clk2fflogic turns the edge into explicit logic first. A
# flip-flop on the wrong edge then fails its proof.
yosys design -reset
yosys read_liberty $liberty
foreach cell $cells {
    yosys rename $cell library_$cell
}
yosys read_liberty -ignore_miss_func $kit_liberty
yosys clk2fflogic
foreach cell $cells {
    yosys equiv_make library_$cell $cell compare_$cell
}
yosys equiv_simple -seq $depth compare_*
yosys equiv_induct -seq $depth compare_*
yosys tee -q -o cell_functions.txt equiv_status compare_*

# mapped netlist against the design
# equiv_induct proves that matched signals stay equal once they have been
# equal for the proof depth. A register that equiv_make cannot match by name
# is left free, so its cone stays unproven and the check fails.
yosys design -reset
yosys read_liberty -ignore_miss_func $kit_liberty
yosys read_verilog mapped.v
yosys hierarchy -check -top $top
yosys flatten
yosys check -assert
yosys rename $top design_gate
yosys design -copy-from generic -as design_gold $top
yosys clk2fflogic
yosys equiv_make design_gold design_gate design_equiv
yosys hierarchy -top design_equiv
yosys equiv_simple -seq $depth
yosys equiv_induct -seq $depth
yosys tee -q -o design_equivalence.txt equiv_status
