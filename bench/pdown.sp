vdac pdown: VDDA current after the power-down sequence
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/pdown.inc

.control
set filetype=binary
save v(out) i(vvdda) i(vibias) v(bias_en) v(clamp) v(vrefl) v(vdda) v(xdut.clamp_on)
tran 0.05n 1000n 0 0.5n
write pdown.raw
.endc
.end
