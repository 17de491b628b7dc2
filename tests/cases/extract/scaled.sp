a macro whose M card is sized by the file's .option scale
.option scale=1e-6
.subckt top a vdd vss
m1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.end
