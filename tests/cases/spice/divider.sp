Divider With A Transconductance Stage
* supply and divider
VDD Vdd GND DC 1.8V
R1 vdd mid 10kohm   $ upper leg
R2 mid 0
+ 20K ; lower leg, value on a continuation line

* transconductance into a load
G1 out 0 mid 0 1mmho
RLOAD out 0 1meg
C1 out 0 1F
IBIAS 0 mid 2.5u
.op
.END
R3 never read 1k
