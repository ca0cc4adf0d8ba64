x
r1 a 0 1k
v1 a 0 1
.tran 1n 10n
.meas tran dead_min param='5'
.end
