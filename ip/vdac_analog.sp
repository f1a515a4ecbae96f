* vdac analog macro: ladder, both channels' cores and the cores' level shifters
.include vdac_ladder.sp
.include vdac_core.sp

.subckt vdac_analog vdda vddd vss vrefh vrefl ibiasa ibiasb outa outb
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ bias_en_a buf_en_a clamp_a
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ bias_en_b buf_en_b clamp_b

* resistor ladder and both channels' tap selection
xladder vrefh vrefl tapa tapb
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ vddd vdda vss vdac_ladder

* tap buses from the ladder to each core, about 150 um of Metal2
xctapa tapa vss cparasitic c=15f
xctapb tapb vss cparasitic c=15f

* core controls at VDDA
* While VDDD is absent both channels' bias and buffer are held off and their clamps on.
xdetect vddd hold vdda vss vdac_vddd_detect
xls_bias_a bias_en_a bias_on_a bias_off_a hold vss vddd vdda vss vdac_level_shifter
xls_buf_a buf_en_a buf_on_a buf_off_a hold vss vddd vdda vss vdac_level_shifter
xls_clamp_a clamp_a clamp_on_a clamp_off_a vss hold vddd vdda vss vdac_level_shifter
xls_bias_b bias_en_b bias_on_b bias_off_b hold vss vddd vdda vss vdac_level_shifter
xls_buf_b buf_en_b buf_on_b buf_off_b hold vss vddd vdda vss vdac_level_shifter
xls_clamp_b clamp_b clamp_on_b clamp_off_b vss hold vddd vdda vss vdac_level_shifter

* one core a channel, each on its own bias pin; unity gain, FB tied to OUT
xcore_a tapa outa outa ibiasa vrefl bias_on_a bias_off_a buf_on_a buf_off_a clamp_on_a vdda vss vdac_core
xcore_b tapb outb outb ibiasb vrefl bias_on_b bias_off_b buf_on_b buf_off_b clamp_on_b vdda vss vdac_core
.ends vdac_analog
