vdac function: both channels through codes, power-down and a second wake on the whole macro
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/function.inc

.control
set filetype=binary
* ngspice cuts trtol to 1 for any XSPICE device, which costs a third more time points
* here; we keep the default of 7, since reltol is already 1e-4.
set xtrtol=7
save v(outa) v(outb) v(vrefl) v(readya) v(readyb) i(vrefl_src) v(vdda)
save v(xdut.clamp_on_a) v(xdut.clamp_on_b)
tran 0.05n 2060n 0 0.5n
rusage time
write function.raw
.endc
.end
