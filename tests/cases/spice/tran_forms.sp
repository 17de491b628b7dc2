Inverter Edge With A Clamp Diode
* supplies and stimuli
VDD vdd 0 DC 1.8
VIN in 0 PULSE(0 1.8 100p 20p 20p 1n 2n)
VSTEP step 0 pulse 0 1 10p 5p
VRAMP ramp 0 dc 0.5 pulse (0, 1)
IBIAS 0 bias 1u PWL(0,0 1n,1u
+ 2n 0)
VSET set 0 pwl(0 0.2 1n 0.2)

* load and clamp
R1 in out 1k
C1 out 0 10f
D1 out vdd dclamp
D2 0 out dplain
R2 bias 0 1k
R3 step ramp 1k
R4 set ramp 1k

.model dclamp D (IS = 2e-15 N=1.05)
.model dplain d
.tran 1p 5n 0 10p
.ic v(out)=0 v(bias) = 0.1
.meas tran tdelay TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
.measure tran tcross WHEN v(out) = 0.9 CROSS=2
.options reltol=1e-4 abstol = 1e-13 vntol=1u klu
.op
.end
