deck with a loop of sources and a node cut off from ground
v1 a 0 dc 1
v2 a 0 dc 2
r1 a b 1k
i1 b float 1m
c1 float 0 1p
.op
.end
