Library Card In An Included File
v1 a 0 1
.include library.inc
.end
