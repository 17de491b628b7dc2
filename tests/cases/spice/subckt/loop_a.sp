Include Loop
r1 a 0 1k
.inc loop_b.inc
.end
