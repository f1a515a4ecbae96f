vdac linearity: 256 DC operating points of the analog macro, both channels at the same code
.include $ROOT/ip/vdac_analog.sp

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefh_src vrefh_src 0 2.2
rrefh vrefh_src vrefh 100
vrefl_src vrefl_src 0 1.2
rrefl vrefl_src vrefl 100
vbias_sup_a bias_sup_a 0 {vdd}
iref_a bias_ref_a 0 10u
xpref_a bias_ref_a bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
xpout_a ibiasa bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
vbias_sup_b bias_sup_b 0 {vdd}
iref_b bias_ref_b 0 10u
xpref_b bias_ref_b bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
xpout_b ibiasb bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
cloada outa 0 2p
cloadb outb 0 2p

* code decoded by the deck, swept as a DC source
* Both channels take the same code, so every segment carries both fine strings, the
* larger of the two static loads that sharing puts on the string.
vcode code 0 0
bsegment segment 0 v = floor(v(code) / 16 + 0.01)
bfine fine 0 v = floor(v(code) + 0.01) - 16 * v(segment)
* odd segments take the inverted fine code
btap tap_index 0 v = v(fine) + (15 - 2 * v(fine)) * (v(segment) - 2 * floor(v(segment) / 2 + 0.01))
bsel_c0 sel_c0 0 v = (abs(v(segment) - 0) < 0.5 || abs(v(segment) + 1) < 0.5) ? {vddd} : 0
bsel_c1 sel_c1 0 v = (abs(v(segment) - 1) < 0.5 || abs(v(segment) - 0) < 0.5) ? {vddd} : 0
bsel_c2 sel_c2 0 v = (abs(v(segment) - 2) < 0.5 || abs(v(segment) - 1) < 0.5) ? {vddd} : 0
bsel_c3 sel_c3 0 v = (abs(v(segment) - 3) < 0.5 || abs(v(segment) - 2) < 0.5) ? {vddd} : 0
bsel_c4 sel_c4 0 v = (abs(v(segment) - 4) < 0.5 || abs(v(segment) - 3) < 0.5) ? {vddd} : 0
bsel_c5 sel_c5 0 v = (abs(v(segment) - 5) < 0.5 || abs(v(segment) - 4) < 0.5) ? {vddd} : 0
bsel_c6 sel_c6 0 v = (abs(v(segment) - 6) < 0.5 || abs(v(segment) - 5) < 0.5) ? {vddd} : 0
bsel_c7 sel_c7 0 v = (abs(v(segment) - 7) < 0.5 || abs(v(segment) - 6) < 0.5) ? {vddd} : 0
bsel_c8 sel_c8 0 v = (abs(v(segment) - 8) < 0.5 || abs(v(segment) - 7) < 0.5) ? {vddd} : 0
bsel_c9 sel_c9 0 v = (abs(v(segment) - 9) < 0.5 || abs(v(segment) - 8) < 0.5) ? {vddd} : 0
bsel_c10 sel_c10 0 v = (abs(v(segment) - 10) < 0.5 || abs(v(segment) - 9) < 0.5) ? {vddd} : 0
bsel_c11 sel_c11 0 v = (abs(v(segment) - 11) < 0.5 || abs(v(segment) - 10) < 0.5) ? {vddd} : 0
bsel_c12 sel_c12 0 v = (abs(v(segment) - 12) < 0.5 || abs(v(segment) - 11) < 0.5) ? {vddd} : 0
bsel_c13 sel_c13 0 v = (abs(v(segment) - 13) < 0.5 || abs(v(segment) - 12) < 0.5) ? {vddd} : 0
bsel_c14 sel_c14 0 v = (abs(v(segment) - 14) < 0.5 || abs(v(segment) - 13) < 0.5) ? {vddd} : 0
bsel_c15 sel_c15 0 v = (abs(v(segment) - 15) < 0.5 || abs(v(segment) - 14) < 0.5) ? {vddd} : 0
bsel_c16 sel_c16 0 v = (abs(v(segment) - 16) < 0.5 || abs(v(segment) - 15) < 0.5) ? {vddd} : 0
bsel_f0 sel_f0 0 v = abs(v(tap_index) - 0) < 0.5 ? {vddd} : 0
bsel_f1 sel_f1 0 v = abs(v(tap_index) - 1) < 0.5 ? {vddd} : 0
bsel_f2 sel_f2 0 v = abs(v(tap_index) - 2) < 0.5 ? {vddd} : 0
bsel_f3 sel_f3 0 v = abs(v(tap_index) - 3) < 0.5 ? {vddd} : 0
bsel_f4 sel_f4 0 v = abs(v(tap_index) - 4) < 0.5 ? {vddd} : 0
bsel_f5 sel_f5 0 v = abs(v(tap_index) - 5) < 0.5 ? {vddd} : 0
bsel_f6 sel_f6 0 v = abs(v(tap_index) - 6) < 0.5 ? {vddd} : 0
bsel_f7 sel_f7 0 v = abs(v(tap_index) - 7) < 0.5 ? {vddd} : 0
bsel_f8 sel_f8 0 v = abs(v(tap_index) - 8) < 0.5 ? {vddd} : 0
bsel_f9 sel_f9 0 v = abs(v(tap_index) - 9) < 0.5 ? {vddd} : 0
bsel_f10 sel_f10 0 v = abs(v(tap_index) - 10) < 0.5 ? {vddd} : 0
bsel_f11 sel_f11 0 v = abs(v(tap_index) - 11) < 0.5 ? {vddd} : 0
bsel_f12 sel_f12 0 v = abs(v(tap_index) - 12) < 0.5 ? {vddd} : 0
bsel_f13 sel_f13 0 v = abs(v(tap_index) - 13) < 0.5 ? {vddd} : 0
bsel_f14 sel_f14 0 v = abs(v(tap_index) - 14) < 0.5 ? {vddd} : 0
bsel_f15 sel_f15 0 v = abs(v(tap_index) - 15) < 0.5 ? {vddd} : 0
vbias_en bias_en 0 {vddd}
vbuf_en buf_en 0 {vddd}
vclamp clamp 0 0

xdut vdda vddd 0 vrefh vrefl ibiasa ibiasb outa outb
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ bias_en buf_en clamp
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ bias_en buf_en clamp vdac_analog

* KLU took about a fifth off the sweep, with the same levels to 1e-11 V
.options klu

.control
set filetype=binary
dc vcode 0 255 1
write linearity.raw v(outa) v(outb) v(code)
.endc
.end
