r2 a 0 2k
.include loop_a.sp
