# exact operating points worked by hand, one table per deck of this folder

# Modified nodal analysis, section The template, worked example
[worked_example]
"v(1)" = "6"
"v(2)" = "24/5"
"i(v1)" = "-3/5"

# the node equation at out is 2 v(in) + v(out) / 5 = 0
[vccs_amplifier]
"v(in)" = "1"
"v(out)" = "-10"
"i(v1)" = "0"
