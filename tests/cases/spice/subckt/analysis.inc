v1 a 0 1
.tran 1p 1n
