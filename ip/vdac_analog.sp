* vdac analog macro: ladder, core and the core's level shifters
.include vdac_ladder.sp
.include vdac_core.sp

.subckt vdac_analog vdda vddd vss vrefh vrefl ibias out
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ bias_en buf_en clamp

* resistor ladder and tap selection
xladder vrefh vrefl tap
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ vddd vdda vss vdac_ladder

* tap bus from the ladder to the core, about 150 um of Metal2
xctap tap vss cparasitic c=15f

* core controls at VDDA
* While VDDD is absent the bias and buffer are held off and the clamp on.
xdetect vddd hold vdda vss vdac_vddd_detect
xls_bias bias_en bias_on bias_on_b hold vss vddd vdda vss vdac_level_shifter
xls_buf buf_en buf_on buf_on_b hold vss vddd vdda vss vdac_level_shifter
xls_clamp clamp clamp_on clamp_on_b vss hold vddd vdda vss vdac_level_shifter

* unity gain: FB tied to OUT
xcore tap out out ibias vrefl bias_on bias_on_b buf_on buf_on_b clamp_on vdda vss vdac_core
.ends vdac_analog
