Analysis Card In An Included File
r1 a 0 1k
.include analysis.inc
.end
