vdac reset: RST_N falls while the channels drive codes 255 and 128
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/reset.inc

.control
set filetype=binary
* ngspice cuts trtol to 1 for any XSPICE device, which costs a third more time points
* here; we keep the default of 7, since reltol is already 1e-4.
set xtrtol=7
save v(outa) v(outb) v(vrefl) v(xdut.xladder.c8)
tran 0.05n 830n 0 0.5n
rusage time
write reset.raw
.endc
.end
