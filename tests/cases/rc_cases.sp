* RC low-pass raw files for the reader tests
v1 in 0 pulse(0 1 0.5u 1n 1n 10u 20u) ac 1
r1 in out 1k
c1 out 0 1n

.control
tran 100n 4u
linearize
set filetype=binary
write rc_step_binary.spiceraw v(in) v(out) i(v1)
set filetype=ascii
write rc_step_ascii.spiceraw v(in) v(out) i(v1)

ac dec 4 1k 10meg
set filetype=binary
write rc_ac_binary.spiceraw v(out)
set filetype=ascii
write rc_ac_ascii.spiceraw v(out)
.endc
.end
