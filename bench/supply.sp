vdac supply: VDDA and the references up with VDDD absent, then VDDD up with the controls at reset, then a wake-up
.include $ROOT/ip/vdac_analog.sp

* VDDA, the references and the bias supply rise together over 1 us; VDDD stays at 0 until 4 us
vvdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 4u 0 5u {vddd})

* references, each through 100 ohm
vrefh_src vrefh_src 0 pwl(0 0 1u 2.2)
rrefh vrefh_src vrefh 100
vrefl_src vrefl_src 0 pwl(0 0 1u 1.2)
rrefl vrefl_src vrefl 100

* IBIAS from a kit PMOS mirror on its own VDDA-level supply; vibias counts what it delivers
vbias_sup bias_sup 0 pwl(0 0 1u {vdd})
iref bias_ref 0 10u
xpref bias_ref bias_ref bias_sup bias_sup sg13_hv_pmos w=4u l=2u
xpout bias_out bias_ref bias_sup bias_sup sg13_hv_pmos w=4u l=2u
vibias bias_out ibias 0

cload out 0 2p

* controls at their reset levels: every switch enable, bias_en and buf_en low, clamp high,
* which the controller can only drive once VDDD is there
* From 8 us the controller's wake-up order at 100 MHz: code 0's switches and the bias,
* the buffer 8 cycles later, the clamp released at cycle 18.
vclamp clamp_src 0 pwl(0 0 4u 0 5u {vddd} 8.18u {vddd} 8.1801u 0)
rclamp clamp_src clamp 50
vcode0 code0_src 0 pwl(0 0 8u 0 8.0001u {vddd})
rsel_c0 code0_src sel_c0 50
rsel_c1 code0_src sel_c1 50
rsel_f0 code0_src sel_f0 50
vbias_en bias_en_src 0 pwl(0 0 8u 0 8.0001u {vddd})
rbias_en bias_en_src bias_en 50
vbuf_en buf_en_src 0 pwl(0 0 8.08u 0 8.0801u {vddd})
rbuf_en buf_en_src buf_en 50

xdut vdda vddd 0 vrefh vrefl ibias out
+ sel_c0 sel_c1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel_f0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en buf_en clamp vdac_analog

.control
set filetype=binary
save i(vvdda) i(vibias) i(vrefh_src) v(out) v(vdda) v(vddd) v(vrefl)
save v(xdut.bias_on) v(xdut.buf_on) v(xdut.clamp_on) v(xdut.hold) v(xdut.xladder.hold)
* switch gates, NMOS side
save v(xdut.xladder.on_c0) v(xdut.xladder.on_c1) v(xdut.xladder.on_c2) v(xdut.xladder.on_c3) v(xdut.xladder.on_c4) v(xdut.xladder.on_c5) v(xdut.xladder.on_c6) v(xdut.xladder.on_c7) v(xdut.xladder.on_c8) v(xdut.xladder.on_c9) v(xdut.xladder.on_c10) v(xdut.xladder.on_c11) v(xdut.xladder.on_c12) v(xdut.xladder.on_c13) v(xdut.xladder.on_c14) v(xdut.xladder.on_c15) v(xdut.xladder.on_c16)
save v(xdut.xladder.on_f0) v(xdut.xladder.on_f1) v(xdut.xladder.on_f2) v(xdut.xladder.on_f3) v(xdut.xladder.on_f4) v(xdut.xladder.on_f5) v(xdut.xladder.on_f6) v(xdut.xladder.on_f7) v(xdut.xladder.on_f8) v(xdut.xladder.on_f9) v(xdut.xladder.on_f10) v(xdut.xladder.on_f11) v(xdut.xladder.on_f12) v(xdut.xladder.on_f13) v(xdut.xladder.on_f14) v(xdut.xladder.on_f15)
tran 1n 8.4u 0 1n
write supply.raw
.endc
.end
