vdac settle: each channel steps full scale and into the middle segments while the other holds mid-scale
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/settle.inc

.control
set filetype=binary
* ngspice cuts trtol to 1 for any XSPICE device, which costs a third more time points
* here; we keep the default of 7, since reltol is already 1e-4.
set xtrtol=7
save v(outa) v(outb) i(vrefh_src) i(vrefl_src)
* end buses and tap buses, for the switching kick
save v(xdut.xladder.xsel_a.ea) v(xdut.xladder.xsel_a.eb) v(xdut.xladder.xsel_b.ea) v(xdut.xladder.xsel_b.eb)
save v(xdut.tapa) v(xdut.tapb)
* end-switch NMOS gates, for the break-before-make overlap
save v(xdut.xladder.xsel_a.on_c0) v(xdut.xladder.xsel_a.on_c1) v(xdut.xladder.xsel_a.on_c2) v(xdut.xladder.xsel_a.on_c3) v(xdut.xladder.xsel_a.on_c4) v(xdut.xladder.xsel_a.on_c5) v(xdut.xladder.xsel_a.on_c6) v(xdut.xladder.xsel_a.on_c7) v(xdut.xladder.xsel_a.on_c8) v(xdut.xladder.xsel_a.on_c9) v(xdut.xladder.xsel_a.on_c10) v(xdut.xladder.xsel_a.on_c11) v(xdut.xladder.xsel_a.on_c12) v(xdut.xladder.xsel_a.on_c13) v(xdut.xladder.xsel_a.on_c14) v(xdut.xladder.xsel_a.on_c15) v(xdut.xladder.xsel_a.on_c16)
save v(xdut.xladder.xsel_b.on_c0) v(xdut.xladder.xsel_b.on_c1) v(xdut.xladder.xsel_b.on_c2) v(xdut.xladder.xsel_b.on_c3) v(xdut.xladder.xsel_b.on_c4) v(xdut.xladder.xsel_b.on_c5) v(xdut.xladder.xsel_b.on_c6) v(xdut.xladder.xsel_b.on_c7) v(xdut.xladder.xsel_b.on_c8) v(xdut.xladder.xsel_b.on_c9) v(xdut.xladder.xsel_b.on_c10) v(xdut.xladder.xsel_b.on_c11) v(xdut.xladder.xsel_b.on_c12) v(xdut.xladder.xsel_b.on_c13) v(xdut.xladder.xsel_b.on_c14) v(xdut.xladder.xsel_b.on_c15) v(xdut.xladder.xsel_b.on_c16)
tran 0.05n 2240n 0 0.5n
rusage time
write settle.raw
.endc
.end
