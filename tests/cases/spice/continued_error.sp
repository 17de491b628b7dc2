deck with an error on a continued card
V1 in 0 1
G1 out 0
+ in 0
+ 1x2
R1 out 0 1k
.end
