carrier with a -50 dBc upper sideband from two sine sources
V1 c 0 sin(0 0.4 3.92g 0 0 20)
V2 s c sin(0 1.264911m 4.0425g 0 0 75)
R1 s out 50
R2 out 0 1meg
.option method=trap
.tran 5p 170n 0 5p
.control
run
write spur_sources.raw v(out)
.endc
.end
