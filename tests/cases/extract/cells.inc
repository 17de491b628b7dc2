* cells shared by the extraction cases: a capture cell with D and CLK on
* gates only, an inverter, a two-input nand and a two-stage clock buffer
.subckt dff D Q CLK VDD GND
x1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
x2 n1 CLK n2 GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
x3 n2 D GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
x4 Q n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
x5 Q n1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt inv A Z vdd gnd
x1 Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
x2 Z A gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt nand A B Z vdd gnd
x1 Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
x2 Z B vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
x3 Z A m gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
x4 m B gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt clkbuf A Z vdd gnd
xi1 A mid vdd gnd inv
xi2 mid Z vdd gnd inv
.ends
