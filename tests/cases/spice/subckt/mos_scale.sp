M Cards Under A Scale Option
m1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.2 as=0.3 pd=1.2 ps=1.4 nf=2
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.2
rload d 0 1k
vg g 0 0.9
.option scale=1e-6
.end
