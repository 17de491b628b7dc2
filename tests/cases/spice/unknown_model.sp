deck with a diode whose model is never defined
VDD vdd 0 1.8
R1 vdd out 1k
D1 out 0 dmissing
.model dclamp d (is=1e-14)
.tran 1p 1n
.end
