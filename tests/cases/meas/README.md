`good.txt` is the log of a real ngspice-45 run. The deck below was saved as `deck.sp` in a scratch folder together with a `.spiceinit` holding `set num_threads=1`, and the run was `ngspice -b deck.sp > ngspice.log 2>&1`, which exited with status 0. The files end in `.txt` because the project's `.gitignore` hides `*.log`.

```
rc stage for the log reader
vin in 0 pulse(0 1 10p 10p 10p 200p 500p)
r1 in out 1k
c1 out 0 20f
.tran 1p 400p
.meas tran delay_out_rise TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran output_fall_crossing_time WHEN v(out)=0.5 FALL=1
.meas tran slew TRIG v(out) VAL=0.1 RISE=1 TARG v(out) VAL=0.9 RISE=1
.end
```

The name `output_fall_crossing_time` has 25 characters, so ngspice prints it with no blank before its `=` (line 26).

The other files are copies of `good.txt` with one change each:

- `failed.txt`: the `slew` line (27) is replaced by the two lines ngspice printed when the same deck was run with `VAL=2` in the target of `slew`, which the output never reaches. The second of them, line 28, ends in `failed!`; ngspice still exited with status 0.
- `missing_value.txt`: line 27 keeps `slew` and its `=` but nothing after them.
- `missing_line.txt`: line 27 is deleted, so `slew` has no value anywhere.
- `not_a_number.txt`: on line 25 the first `0` of the `delay_out_rise` value is the letter `O`.
- `twice.txt`: line 26 is repeated, so `output_fall_crossing_time` is printed on lines 26 and 27.
