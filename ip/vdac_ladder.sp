* vdac ladder: the shared coarse string and both channels' selections

.include vdac_coarse.sp
.include vdac_select.sp
.include vdac_vddd_detect.sp

.subckt vdac_ladder vrefh vrefl tapa tapb
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ vddd vdda vss
* Ratios reached: a = Rc / 16 Rf = 0.0039 at every corner, b = 2 Ron / 16 Rf.
* a + b is at most 0.0114 against 0.012, at ss, 85 C with bcs resistors (crossing runs).
* A segment that both channels select carries both fine strings and sits about a lower.

* Every switch of both channels is held open while VDDD is absent. The detector is the
* ladder's own, so that the ladder keeps its ports for the benches that use it alone.
Xdetect vddd hold vdda vss vdac_vddd_detect

* coarse string
Xcoarse vrefl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vrefh vss vdac_coarse

* channel A and channel B on the same coarse nodes
Xsel_a vrefl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vrefh tapa
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ hold vddd vdda vss vdac_select
Xsel_b vrefl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vrefh tapb
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ hold vddd vdda vss vdac_select

* hold net between the two channels' shifter columns, about 300 um
Xwire_hold hold vss cparasitic c=30f
.ends vdac_ladder
