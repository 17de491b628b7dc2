Transistor With A Garbled Width
vg g 0 0.9
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=abc l=0.15
rload d 0 1k
.end
