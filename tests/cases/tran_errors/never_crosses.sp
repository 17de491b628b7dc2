output that never reaches the level
vin in 0 pwl(0 0 100p 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 2n
.meas tran reaches_two WHEN v(out)=2 RISE=1
.end
