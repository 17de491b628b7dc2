{macro} capture path of {class}, {background} background, {corner}
* written by windowfit extract; the corner's model section and .temp are
* added when ngspice runs it
* pins {pins}, captured by {capture}
* clock {clock_pin} through {clock_driver} to {clock_net}
* {transistors_as_cut} transistors as cut, {transistors} after merging identical loads
* pin RC: none, the netlist holds no wiring

* cut
{devices}
* supply
vsupply {supply_node} 0 {supply}

* inputs held at their background level
{held}
* linear gate capacitance of what the kept outputs drive
{loads}
* stimulus: data rises, the clock captures it, data falls, the clock captures it
vclock {clock_pin} 0 pwl({clock_wave})
vdata {pin} 0 pwl({data_wave})

* flip-flop states
{initial}
.tran {step} {stop}

* clock pin to clock net, clock pin to output, the capture cell's own clock
* to output, and the output slews
.meas tran clock_net_rise TRIG v({clock_pin}) VAL={clock_rise} RISE=1 TARG v({clock_net}) VAL={clock_rise} RISE=1
.meas tran clock_net_fall TRIG v({clock_pin}) VAL={clock_fall} FALL=1 TARG v({clock_net}) VAL={clock_fall} FALL=1
.meas tran output_rise TRIG v({clock_pin}) VAL={clock_rise} RISE=1 TARG v({output}) VAL={output_rise} RISE=1
.meas tran output_fall TRIG v({clock_pin}) VAL={clock_rise} RISE=2 TARG v({output}) VAL={output_fall} FALL=1
.meas tran capture_rise TRIG v({clock_net}) VAL={clock_rise} RISE=1 TARG v({output}) VAL={output_rise} RISE=1
.meas tran capture_fall TRIG v({clock_net}) VAL={clock_rise} RISE=2 TARG v({output}) VAL={output_fall} FALL=1
.meas tran output_slew_rise TRIG v({output}) VAL={slew_low_rise} RISE=1 TARG v({output}) VAL={slew_high_rise} RISE=1
.meas tran output_slew_fall TRIG v({output}) VAL={slew_high_fall} FALL=1 TARG v({output}) VAL={slew_low_fall} FALL=1
.end
