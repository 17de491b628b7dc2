pwl corner that goes back in time
vin in 0 pwl(0 0 1n 1 0.5n 0)
r1 in out 1k
c1 out 0 1p
.tran 10p 2n
.end
