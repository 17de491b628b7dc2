r2 a 0 1k
.end
r3 a 0 1k
