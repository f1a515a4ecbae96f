vdac function: codes, power-down and a second wake on the whole macro
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/function.inc

.control
set filetype=binary
save v(out) v(vrefl) v(ready) i(vrefl_src) v(vdda) v(xdut.clamp_on)
tran 0.05n 4950n 0 0.5n
write function.raw
.endc
.end
