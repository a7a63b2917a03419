operating point and transient in one raw file
V1 in 0 dc 1 pulse(0 1 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.op
.tran 10p 2n
.end
