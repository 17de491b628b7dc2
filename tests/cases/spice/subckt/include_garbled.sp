Include Of A Garbled File
v1 a 0 1
.include garbled_cells.inc
.end
