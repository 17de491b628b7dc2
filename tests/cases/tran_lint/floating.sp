node held only by a capacitor
vin in 0 pulse(0 1.8 10p 5p 5p 1n 2n)
r1 in a 1k
c1 a float 10f
c2 float 0 10f
.tran 1p 2n
.meas tran delay TRIG v(in) VAL=0.9 RISE=1 TARG v(a) VAL=0.9 RISE=1
.end
