wheatstone bridge driven by a current source
iin 0 top dc 1m
ra top left 1k
rb top right 2k
rbridge left right 1k
rc left 0 2k
rd right 0 1k
.op
.end
