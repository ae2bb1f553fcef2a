rc step of 1 ns time constant
v1 in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.control
set filetype=binary
run
write rc.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out)
.endc
.end
