rc step and ac response for the raw reader
V1 in 0 dc 0 pwl(0 0 1p 1 10n 1) ac 1
R1 in out 1k
C1 out 0 1p
.tran 5p 5n
.control
run
write rc_tran_bin.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(v1)
set filetype=binary
ac dec 10 1e6 1e12
write rc_ac_bin.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
