vdac supply: VDDA and the references up with VDDD absent, then VDDD up with the controls at reset, then both channels wake
.include $ROOT/ip/vdac_analog.sp

* VDDA, the references and the bias supplies rise together over 1 us; VDDD stays at 0 until 4 us
vvdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 4u 0 5u {vddd})

* references, each through 100 ohm
vrefh_src vrefh_src 0 pwl(0 0 1u 2.2)
rrefh vrefh_src vrefh 100
vrefl_src vrefl_src 0 pwl(0 0 1u 1.2)
rrefl vrefl_src vrefl 100

* IBIASA and IBIASB, each from its own kit PMOS mirror on its own VDDA-level supply;
* vibias_a and vibias_b count what each delivers
vbias_sup_a bias_sup_a 0 pwl(0 0 1u {vdd})
iref_a bias_ref_a 0 10u
xpref_a bias_ref_a bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
xpout_a bias_out_a bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
vibias_a bias_out_a ibiasa 0
vbias_sup_b bias_sup_b 0 pwl(0 0 1u {vdd})
iref_b bias_ref_b 0 10u
xpref_b bias_ref_b bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
xpout_b bias_out_b bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
vibias_b bias_out_b ibiasb 0

cloada outa 0 2p
cloadb outb 0 2p

* controls at their reset levels: every switch enable, bias_en and buf_en low, clamp high,
* which the controller can only drive once VDDD is there
* From 8 us the controller's wake-up order at 100 MHz, both channels on the same nets: code 0's
* switches and the bias, the buffer 8 cycles later, the clamp released at cycle 18.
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

xdut vdda vddd 0 vrefh vrefl ibiasa ibiasb outa outb
+ sel_c0 sel_c1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel_f0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en buf_en clamp
+ sel_c0 sel_c1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel_f0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en buf_en clamp vdac_analog

* KLU is about 20 % faster than Sparse on this matrix.
.options klu

.control
set filetype=binary
save i(vvdda) i(vibias_a) i(vibias_b) i(vrefh_src) v(outa) v(outb) v(vdda) v(vddd) v(vrefl)
save v(xdut.bias_on_a) v(xdut.buf_on_a) v(xdut.clamp_on_a) v(xdut.bias_on_b) v(xdut.buf_on_b) v(xdut.clamp_on_b)
save v(xdut.hold) v(xdut.xladder.hold)
* switch gates, NMOS side
save v(xdut.xladder.xsel_a.on_c0) v(xdut.xladder.xsel_a.on_c1) v(xdut.xladder.xsel_a.on_c2) v(xdut.xladder.xsel_a.on_c3) v(xdut.xladder.xsel_a.on_c4) v(xdut.xladder.xsel_a.on_c5) v(xdut.xladder.xsel_a.on_c6) v(xdut.xladder.xsel_a.on_c7) v(xdut.xladder.xsel_a.on_c8) v(xdut.xladder.xsel_a.on_c9) v(xdut.xladder.xsel_a.on_c10) v(xdut.xladder.xsel_a.on_c11) v(xdut.xladder.xsel_a.on_c12) v(xdut.xladder.xsel_a.on_c13) v(xdut.xladder.xsel_a.on_c14) v(xdut.xladder.xsel_a.on_c15) v(xdut.xladder.xsel_a.on_c16)
save v(xdut.xladder.xsel_a.on_f0) v(xdut.xladder.xsel_a.on_f1) v(xdut.xladder.xsel_a.on_f2) v(xdut.xladder.xsel_a.on_f3) v(xdut.xladder.xsel_a.on_f4) v(xdut.xladder.xsel_a.on_f5) v(xdut.xladder.xsel_a.on_f6) v(xdut.xladder.xsel_a.on_f7) v(xdut.xladder.xsel_a.on_f8) v(xdut.xladder.xsel_a.on_f9) v(xdut.xladder.xsel_a.on_f10) v(xdut.xladder.xsel_a.on_f11) v(xdut.xladder.xsel_a.on_f12) v(xdut.xladder.xsel_a.on_f13) v(xdut.xladder.xsel_a.on_f14) v(xdut.xladder.xsel_a.on_f15)
save v(xdut.xladder.xsel_b.on_c0) v(xdut.xladder.xsel_b.on_c1) v(xdut.xladder.xsel_b.on_c2) v(xdut.xladder.xsel_b.on_c3) v(xdut.xladder.xsel_b.on_c4) v(xdut.xladder.xsel_b.on_c5) v(xdut.xladder.xsel_b.on_c6) v(xdut.xladder.xsel_b.on_c7) v(xdut.xladder.xsel_b.on_c8) v(xdut.xladder.xsel_b.on_c9) v(xdut.xladder.xsel_b.on_c10) v(xdut.xladder.xsel_b.on_c11) v(xdut.xladder.xsel_b.on_c12) v(xdut.xladder.xsel_b.on_c13) v(xdut.xladder.xsel_b.on_c14) v(xdut.xladder.xsel_b.on_c15) v(xdut.xladder.xsel_b.on_c16)
save v(xdut.xladder.xsel_b.on_f0) v(xdut.xladder.xsel_b.on_f1) v(xdut.xladder.xsel_b.on_f2) v(xdut.xladder.xsel_b.on_f3) v(xdut.xladder.xsel_b.on_f4) v(xdut.xladder.xsel_b.on_f5) v(xdut.xladder.xsel_b.on_f6) v(xdut.xladder.xsel_b.on_f7) v(xdut.xladder.xsel_b.on_f8) v(xdut.xladder.xsel_b.on_f9) v(xdut.xladder.xsel_b.on_f10) v(xdut.xladder.xsel_b.on_f11) v(xdut.xladder.xsel_b.on_f12) v(xdut.xladder.xsel_b.on_f13) v(xdut.xladder.xsel_b.on_f14) v(xdut.xladder.xsel_b.on_f15)
tran 1n 8.4u 0 1n
rusage time
write supply.raw
.endc
.end
