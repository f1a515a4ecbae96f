vdac wake: enable to settled mid-scale with ready
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/wake.inc

.control
set filetype=binary
save v(out) v(ready) v(vrefl) v(vdda) v(xdut.clamp_on)
tran 0.05n 1100n 0 0.5n
write wake.raw
.endc
.end
