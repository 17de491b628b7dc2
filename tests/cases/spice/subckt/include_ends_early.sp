Include Of A File That Holds An End Card
r1 a 0 1k
.include ends_early.inc
v1 a 0 1
.end
