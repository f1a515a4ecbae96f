vdac settle: full-scale steps, then steps into and out of the middle segments, on the whole macro
.include $ROOT/ip/vdac_analog.sp
.include $ROOT/bench/vdac_ctrl_cosim.inc
.include $ROOT/bench/harness.inc
.include $ROOT/bench/stim/settle.inc

.control
set filetype=binary
save v(out) i(vrefh_src) i(vrefl_src)
* end buses and tap bus, for the switching kick
save v(xdut.xladder.ea) v(xdut.xladder.eb) v(xdut.tap)
* end-switch NMOS gates, for the break-before-make overlap
save v(xdut.xladder.on_c0) v(xdut.xladder.on_c1) v(xdut.xladder.on_c2) v(xdut.xladder.on_c3) v(xdut.xladder.on_c4) v(xdut.xladder.on_c5) v(xdut.xladder.on_c6) v(xdut.xladder.on_c7) v(xdut.xladder.on_c8) v(xdut.xladder.on_c9) v(xdut.xladder.on_c10) v(xdut.xladder.on_c11) v(xdut.xladder.on_c12) v(xdut.xladder.on_c13) v(xdut.xladder.on_c14) v(xdut.xladder.on_c15) v(xdut.xladder.on_c16)
tran 0.05n 1520n 0 0.5n
write settle.raw
.endc
.end
