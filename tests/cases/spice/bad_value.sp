deck with a value that is not a number
V1 in 0 1
R1 in 0 abc
.end
