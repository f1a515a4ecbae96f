vdac crosstalk: one channel holds while the other wakes, powers down and steps
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/crosstalk.inc

.control
set filetype=binary
* ngspice cuts trtol to 1 for any XSPICE device, which costs a third more time points
* here; we keep the default of 7, since reltol is already 1e-4.
set xtrtol=7
save v(outa) v(outb) v(vrefl)
* mid-string coarse nodes, for their recovery after a full-scale step
save v(xdut.xladder.c6) v(xdut.xladder.c7) v(xdut.xladder.c8) v(xdut.xladder.c9) v(xdut.xladder.c10)
tran 0.05n 2820n 0 0.5n
rusage time
write crosstalk.raw
.endc
.end
