vdac core through wake-up, reset and power-down, one channel with its shifters
.include ../../ip/vdac_core.sp
.include ../../ip/vdac_level_shifter.sp
.include ../../ip/vdac_vddd_detect.sp

* wake-up cycles of the controller: buffer on, clamp off, code applied
.param buffer_on=80n clamp_off=180n apply=190n

* input offset standing in for the drawn core's systematic offset and mismatch
.param offset=0

* supplies and references
* every supply and reference up from zero over the first 10 ns, VDDD after them, as in the
* whole-macro testbench
vvdda vdda 0 pwl(0 0 10n {vdd})
vvddd vddd 0 pwl(0 0 12n 0 14n {vddd})
vrh rh 0 pwl(0 0 10n 2.2)
rrh rh vrefh 100
vrl rl 0 pwl(0 0 10n 1.2)
rrl rl vrefl 100
* coarse string and the ladder's load on VREFL
rstring vrefh vrefl 8k
cvrefl vrefl 0 0.5p

* a quiet channel in the lowest segment follows VREFL through its own loop, about 3.2 ns
evrefl_copy vrefl_copy 0 vrefl 0 1
rquiet vrefl_copy quiet 3.2k
cquiet quiet 0 1p

* IBIAS from a PMOS mirror on its own supply
vsupb supb 0 pwl(0 0 10n {vdd})
iref pref 0 pwl(0 0 10n 10u)
xpref pref pref supb supb sg13_hv_pmos w=4u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=4u l=2u ng=1

* tap at VREFL plus the code's level, through tap 0's impedance
etap tap_ref 0 vrefl 0 1
vcode tap_src tap_ref pwl(0 1.953m
+ 290n 1.953m 290.5n 0.50195 600n 0.50195 600.5n 1.953m
+ 890n 1.953m 890.5n 0.998 1200n 0.998 1200.5n 1.953m
+ 1490n 1.953m 1490.5n 0.50195 1700n 0.50195 1700.5n 1.953m
+ 2190n 1.953m 2190.5n 0.50195)
voffset tap_src tap_off {offset}
rtap tap_off inp 3.9k
ctap inp 0 15f

* controls on VDDD, each through its level shifter as in vdac_analog
*   wake-ups at 100, 700, 1300 and 2000 ns, code 128, 255, 128 and 128
*   RST_N at 500 ns (code 128) and 1100 ns (code 255)
*   power-down at 1700 ns: clamp at +80, buffer off at +110, bias off at +120
vbias_en bias_en 0 pwl(0 0 100n 0 100.2n {vddd} 500n {vddd} 500.2n 0
+ 700n 0 700.2n {vddd} 1100n {vddd} 1100.2n 0 1300n 0 1300.2n {vddd} 1820n {vddd} 1820.2n 0
+ 2000n 0 2000.2n {vddd})
vbuf_en buf_en 0 pwl(0 0 {100n+buffer_on} 0 {100.2n+buffer_on} {vddd} 500n {vddd} 500.2n 0
+ {700n+buffer_on} 0 {700.2n+buffer_on} {vddd} 1100n {vddd} 1100.2n 0
+ {1300n+buffer_on} 0 {1300.2n+buffer_on} {vddd} 1810n {vddd} 1810.2n 0
+ {2000n+buffer_on} 0 {2000.2n+buffer_on} {vddd})
vclamp clamp 0 pwl(0 {vddd} {100n+clamp_off} {vddd} {100.2n+clamp_off} 0 500n 0 500.2n {vddd}
+ {700n+clamp_off} {vddd} {700.2n+clamp_off} 0 1100n 0 1100.2n {vddd}
+ {1300n+clamp_off} {vddd} {1300.2n+clamp_off} 0 1780n 0 1780.2n {vddd}
+ {2000n+clamp_off} {vddd} {2000.2n+clamp_off} 0)
xdetect vddd hold vdda 0 vdac_vddd_detect
xls_bias bias_en bias_on bias_off hold 0 vddd vdda 0 vdac_level_shifter
xls_buf buf_en buf_on buf_off hold 0 vddd vdda 0 vdac_level_shifter
xls_clamp clamp clamp_on clamp_off 0 hold vddd vdda 0 vdac_level_shifter

xcore inp out out ibias vrefl bias_on bias_off buf_on buf_off clamp_on vdda 0 vdac_core
cload out 0 2p

.control
set num_threads=1
save v(vrefl) v(quiet) v(out) v(clamp_on) v(vdda) v(inp)
tran 0.05n 2300n 0 0.5n
write core_modes.raw

* levels before each event
meas tran vl_w1 avg v(vrefl) from=80n to=100n
meas tran vl_w2 avg v(vrefl) from=680n to=700n
meas tran vl_w3 avg v(vrefl) from=1280n to=1300n
meas tran vl_w4 avg v(vrefl) from=1980n to=2000n
meas tran vl_p avg v(vrefl) from=1760n to=1780n
meas tran q_w1 avg v(quiet) from=80n to=100n
meas tran q_w2 avg v(quiet) from=680n to=700n
meas tran q_w3 avg v(quiet) from=1280n to=1300n
meas tran q_w4 avg v(quiet) from=1980n to=2000n
meas tran q_p avg v(quiet) from=1760n to=1780n

* wake-up, from BIAS_EN to the applied code
meas tran vl_w1_max max v(vrefl) from=100n to=290n
meas tran vl_w1_min min v(vrefl) from=100n to=290n
meas tran vl_w2_max max v(vrefl) from=700n to=890n
meas tran vl_w2_min min v(vrefl) from=700n to=890n
meas tran vl_w3_max max v(vrefl) from=1300n to=1490n
meas tran vl_w3_min min v(vrefl) from=1300n to=1490n
meas tran vl_w4_max max v(vrefl) from=2000n to=2190n
meas tran vl_w4_min min v(vrefl) from=2000n to=2190n
meas tran q_w1_max max v(quiet) from=100n to=290n
meas tran q_w1_min min v(quiet) from=100n to=290n
meas tran q_w2_max max v(quiet) from=700n to=890n
meas tran q_w2_min min v(quiet) from=700n to=890n
meas tran q_w3_max max v(quiet) from=1300n to=1490n
meas tran q_w3_min min v(quiet) from=1300n to=1490n
meas tran q_w4_max max v(quiet) from=2000n to=2190n
meas tran q_w4_min min v(quiet) from=2000n to=2190n
let vrefl_wake_rise_mv = 1e3*max(max(vl_w1_max - vl_w1, vl_w2_max - vl_w2), max(vl_w3_max - vl_w3, vl_w4_max - vl_w4))
let vrefl_wake_fall_mv = 1e3*max(max(vl_w1 - vl_w1_min, vl_w2 - vl_w2_min), max(vl_w3 - vl_w3_min, vl_w4 - vl_w4_min))
let quiet_wake_lsb = max(max(max(q_w1_max - q_w1, q_w1 - q_w1_min), max(q_w2_max - q_w2, q_w2 - q_w2_min)), max(max(q_w3_max - q_w3, q_w3 - q_w3_min), max(q_w4_max - q_w4, q_w4 - q_w4_min)))/3.90625m
echo "vrefl_wake_rise_mv = $&vrefl_wake_rise_mv"
echo "vrefl_wake_fall_mv = $&vrefl_wake_fall_mv"
echo "quiet_wake_lsb = $&quiet_wake_lsb"

* power-down, from CLAMP to the next wake-up
meas tran vl_p_max max v(vrefl) from=1780n to=2000n
meas tran vl_p_min min v(vrefl) from=1780n to=2000n
meas tran q_p_max max v(quiet) from=1780n to=2000n
meas tran q_p_min min v(quiet) from=1780n to=2000n
let vrefl_pdown_rise_mv = 1e3*(vl_p_max - vl_p)
let vrefl_pdown_fall_mv = 1e3*(vl_p - vl_p_min)
let quiet_pdown_lsb = max(q_p_max - q_p, q_p - q_p_min)/3.90625m
echo "vrefl_pdown_rise_mv = $&vrefl_pdown_rise_mv"
echo "vrefl_pdown_fall_mv = $&vrefl_pdown_fall_mv"
echo "quiet_pdown_lsb = $&quiet_pdown_lsb"

* resets at 128 and 255
meas tran out_r1 avg v(out) from=480n to=500n
meas tran out_r1_max max v(out) from=500n to=600n
meas tran out_r2 avg v(out) from=1080n to=1100n
meas tran out_r2_max max v(out) from=1100n to=1200n
let reset_128_lsb = (out_r1_max - out_r1)/3.90625m
let reset_255_lsb = (out_r2_max - out_r2)/3.90625m
echo "reset_128_lsb = $&reset_128_lsb"
echo "reset_255_lsb = $&reset_255_lsb"

* OUT against VREFL while CLAMP is high, the resets' own fall left out
let held = v(clamp_on) gt 0.5*v(vdda)
let distance = abs(v(out) - v(vrefl))*held
meas tran hold1 max distance from=30n to=500n
meas tran hold2 max distance from=650n to=1100n
meas tran hold3 max distance from=1250n to=2300n
let clamp_lsb = max(max(hold1, hold2), hold3)/3.90625m
echo "clamp_lsb = $&clamp_lsb"
.endc
.end
