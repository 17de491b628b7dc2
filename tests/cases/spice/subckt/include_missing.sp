Include Of A Missing File
r1 a 0 1k
.include no_such_cells.inc
v1 a 0 1
.end
