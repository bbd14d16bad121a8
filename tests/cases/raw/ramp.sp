ramp: a node that rises 0 to 1 V in 1 ns, holds, and falls back in 1 ns
VA a 0 pwl(0 0 1n 1 2n 1 3n 0)
RA a 0 1k
.control
option trtol=1
tran 0.1n 3n 0 0.1n
write ramp_binary.raw v(a)
set filetype=ascii
write ramp_ascii.raw v(a)
.endc
.end
