vdac pdown: VDDA current after the power-down sequence of both channels
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/pdown.inc

.control
set filetype=binary
* ngspice cuts trtol to 1 for any XSPICE device, which costs a third more time points
* here; we keep the default of 7, since reltol is already 1e-4.
set xtrtol=7
save v(outa) v(outb) i(vvdda) i(vibias_a) i(vibias_b) v(vrefl) v(vdda)
save v(xdut.clamp_on_a) v(xdut.clamp_on_b)
tran 0.05n 720n 0 0.5n
rusage time
write pdown.raw
.endc
.end
