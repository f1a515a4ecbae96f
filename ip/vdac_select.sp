* vdac channel selection: end switches, fine string and tap switches on the shared coarse string

.include vdac_fine.sp
.include vdac_end_switch.sp
.include vdac_tap_switch.sp
.include vdac_level_shifter.sp

.subckt vdac_select c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 tap
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
+ hold vddd vdda vss

* end switches, even nodes to ea and odd nodes to eb
Xshift_c0 sel_c0 on_c0 on_b_c0 hold vss vddd vdda vss vdac_level_shifter
Xend0 c0 ea on_c0 on_b_c0 vdda vss vdac_end_switch
Xshift_c1 sel_c1 on_c1 on_b_c1 hold vss vddd vdda vss vdac_level_shifter
Xend1 c1 eb on_c1 on_b_c1 vdda vss vdac_end_switch
Xshift_c2 sel_c2 on_c2 on_b_c2 hold vss vddd vdda vss vdac_level_shifter
Xend2 c2 ea on_c2 on_b_c2 vdda vss vdac_end_switch
Xshift_c3 sel_c3 on_c3 on_b_c3 hold vss vddd vdda vss vdac_level_shifter
Xend3 c3 eb on_c3 on_b_c3 vdda vss vdac_end_switch
Xshift_c4 sel_c4 on_c4 on_b_c4 hold vss vddd vdda vss vdac_level_shifter
Xend4 c4 ea on_c4 on_b_c4 vdda vss vdac_end_switch
Xshift_c5 sel_c5 on_c5 on_b_c5 hold vss vddd vdda vss vdac_level_shifter
Xend5 c5 eb on_c5 on_b_c5 vdda vss vdac_end_switch
Xshift_c6 sel_c6 on_c6 on_b_c6 hold vss vddd vdda vss vdac_level_shifter
Xend6 c6 ea on_c6 on_b_c6 vdda vss vdac_end_switch
Xshift_c7 sel_c7 on_c7 on_b_c7 hold vss vddd vdda vss vdac_level_shifter
Xend7 c7 eb on_c7 on_b_c7 vdda vss vdac_end_switch
Xshift_c8 sel_c8 on_c8 on_b_c8 hold vss vddd vdda vss vdac_level_shifter
Xend8 c8 ea on_c8 on_b_c8 vdda vss vdac_end_switch
Xshift_c9 sel_c9 on_c9 on_b_c9 hold vss vddd vdda vss vdac_level_shifter
Xend9 c9 eb on_c9 on_b_c9 vdda vss vdac_end_switch
Xshift_c10 sel_c10 on_c10 on_b_c10 hold vss vddd vdda vss vdac_level_shifter
Xend10 c10 ea on_c10 on_b_c10 vdda vss vdac_end_switch
Xshift_c11 sel_c11 on_c11 on_b_c11 hold vss vddd vdda vss vdac_level_shifter
Xend11 c11 eb on_c11 on_b_c11 vdda vss vdac_end_switch
Xshift_c12 sel_c12 on_c12 on_b_c12 hold vss vddd vdda vss vdac_level_shifter
Xend12 c12 ea on_c12 on_b_c12 vdda vss vdac_end_switch
Xshift_c13 sel_c13 on_c13 on_b_c13 hold vss vddd vdda vss vdac_level_shifter
Xend13 c13 eb on_c13 on_b_c13 vdda vss vdac_end_switch
Xshift_c14 sel_c14 on_c14 on_b_c14 hold vss vddd vdda vss vdac_level_shifter
Xend14 c14 ea on_c14 on_b_c14 vdda vss vdac_end_switch
Xshift_c15 sel_c15 on_c15 on_b_c15 hold vss vddd vdda vss vdac_level_shifter
Xend15 c15 eb on_c15 on_b_c15 vdda vss vdac_end_switch
Xshift_c16 sel_c16 on_c16 on_b_c16 hold vss vddd vdda vss vdac_level_shifter
Xend16 c16 ea on_c16 on_b_c16 vdda vss vdac_end_switch

* fine string
Xfine ea eb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vdac_fine

* tap switches
Xshift_f0 sel_f0 on_f0 on_b_f0 hold vss vddd vdda vss vdac_level_shifter
Xtap0 t0 tap on_f0 on_b_f0 vdda vss vdac_tap_switch
Xshift_f1 sel_f1 on_f1 on_b_f1 hold vss vddd vdda vss vdac_level_shifter
Xtap1 t1 tap on_f1 on_b_f1 vdda vss vdac_tap_switch
Xshift_f2 sel_f2 on_f2 on_b_f2 hold vss vddd vdda vss vdac_level_shifter
Xtap2 t2 tap on_f2 on_b_f2 vdda vss vdac_tap_switch
Xshift_f3 sel_f3 on_f3 on_b_f3 hold vss vddd vdda vss vdac_level_shifter
Xtap3 t3 tap on_f3 on_b_f3 vdda vss vdac_tap_switch
Xshift_f4 sel_f4 on_f4 on_b_f4 hold vss vddd vdda vss vdac_level_shifter
Xtap4 t4 tap on_f4 on_b_f4 vdda vss vdac_tap_switch
Xshift_f5 sel_f5 on_f5 on_b_f5 hold vss vddd vdda vss vdac_level_shifter
Xtap5 t5 tap on_f5 on_b_f5 vdda vss vdac_tap_switch
Xshift_f6 sel_f6 on_f6 on_b_f6 hold vss vddd vdda vss vdac_level_shifter
Xtap6 t6 tap on_f6 on_b_f6 vdda vss vdac_tap_switch
Xshift_f7 sel_f7 on_f7 on_b_f7 hold vss vddd vdda vss vdac_level_shifter
Xtap7 t7 tap on_f7 on_b_f7 vdda vss vdac_tap_switch
Xshift_f8 sel_f8 on_f8 on_b_f8 hold vss vddd vdda vss vdac_level_shifter
Xtap8 t8 tap on_f8 on_b_f8 vdda vss vdac_tap_switch
Xshift_f9 sel_f9 on_f9 on_b_f9 hold vss vddd vdda vss vdac_level_shifter
Xtap9 t9 tap on_f9 on_b_f9 vdda vss vdac_tap_switch
Xshift_f10 sel_f10 on_f10 on_b_f10 hold vss vddd vdda vss vdac_level_shifter
Xtap10 t10 tap on_f10 on_b_f10 vdda vss vdac_tap_switch
Xshift_f11 sel_f11 on_f11 on_b_f11 hold vss vddd vdda vss vdac_level_shifter
Xtap11 t11 tap on_f11 on_b_f11 vdda vss vdac_tap_switch
Xshift_f12 sel_f12 on_f12 on_b_f12 hold vss vddd vdda vss vdac_level_shifter
Xtap12 t12 tap on_f12 on_b_f12 vdda vss vdac_tap_switch
Xshift_f13 sel_f13 on_f13 on_b_f13 hold vss vddd vdda vss vdac_level_shifter
Xtap13 t13 tap on_f13 on_b_f13 vdda vss vdac_tap_switch
Xshift_f14 sel_f14 on_f14 on_b_f14 hold vss vddd vdda vss vdac_level_shifter
Xtap14 t14 tap on_f14 on_b_f14 vdda vss vdac_tap_switch
Xshift_f15 sel_f15 on_f15 on_b_f15 hold vss vddd vdda vss vdac_level_shifter
Xtap15 t15 tap on_f15 on_b_f15 vdda vss vdac_tap_switch

* wire loads
* The end buses run past nine end switches each (about 400 um), the tap bus past 16 tap
* switches (about 250 um), the hold net past this channel's 33 shifters, and each switch
* gate has a short stub. Each coarse node gets a stub from the string to this channel's
* end switch, so a node carries one stub for each channel.
Xwire_ea ea vss cparasitic c=80f
Xwire_eb eb vss cparasitic c=80f
Xwire_tap tap vss cparasitic c=50f
Xwire_hold hold vss cparasitic c=60f
Xwire_c1 c1 vss cparasitic c=10f
Xwire_c2 c2 vss cparasitic c=10f
Xwire_c3 c3 vss cparasitic c=10f
Xwire_c4 c4 vss cparasitic c=10f
Xwire_c5 c5 vss cparasitic c=10f
Xwire_c6 c6 vss cparasitic c=10f
Xwire_c7 c7 vss cparasitic c=10f
Xwire_c8 c8 vss cparasitic c=10f
Xwire_c9 c9 vss cparasitic c=10f
Xwire_c10 c10 vss cparasitic c=10f
Xwire_c11 c11 vss cparasitic c=10f
Xwire_c12 c12 vss cparasitic c=10f
Xwire_c13 c13 vss cparasitic c=10f
Xwire_c14 c14 vss cparasitic c=10f
Xwire_c15 c15 vss cparasitic c=10f
Xwire_on_c0 on_c0 vss cparasitic c=20f
Xwire_on_b_c0 on_b_c0 vss cparasitic c=20f
Xwire_on_c1 on_c1 vss cparasitic c=20f
Xwire_on_b_c1 on_b_c1 vss cparasitic c=20f
Xwire_on_c2 on_c2 vss cparasitic c=20f
Xwire_on_b_c2 on_b_c2 vss cparasitic c=20f
Xwire_on_c3 on_c3 vss cparasitic c=20f
Xwire_on_b_c3 on_b_c3 vss cparasitic c=20f
Xwire_on_c4 on_c4 vss cparasitic c=20f
Xwire_on_b_c4 on_b_c4 vss cparasitic c=20f
Xwire_on_c5 on_c5 vss cparasitic c=20f
Xwire_on_b_c5 on_b_c5 vss cparasitic c=20f
Xwire_on_c6 on_c6 vss cparasitic c=20f
Xwire_on_b_c6 on_b_c6 vss cparasitic c=20f
Xwire_on_c7 on_c7 vss cparasitic c=20f
Xwire_on_b_c7 on_b_c7 vss cparasitic c=20f
Xwire_on_c8 on_c8 vss cparasitic c=20f
Xwire_on_b_c8 on_b_c8 vss cparasitic c=20f
Xwire_on_c9 on_c9 vss cparasitic c=20f
Xwire_on_b_c9 on_b_c9 vss cparasitic c=20f
Xwire_on_c10 on_c10 vss cparasitic c=20f
Xwire_on_b_c10 on_b_c10 vss cparasitic c=20f
Xwire_on_c11 on_c11 vss cparasitic c=20f
Xwire_on_b_c11 on_b_c11 vss cparasitic c=20f
Xwire_on_c12 on_c12 vss cparasitic c=20f
Xwire_on_b_c12 on_b_c12 vss cparasitic c=20f
Xwire_on_c13 on_c13 vss cparasitic c=20f
Xwire_on_b_c13 on_b_c13 vss cparasitic c=20f
Xwire_on_c14 on_c14 vss cparasitic c=20f
Xwire_on_b_c14 on_b_c14 vss cparasitic c=20f
Xwire_on_c15 on_c15 vss cparasitic c=20f
Xwire_on_b_c15 on_b_c15 vss cparasitic c=20f
Xwire_on_c16 on_c16 vss cparasitic c=20f
Xwire_on_b_c16 on_b_c16 vss cparasitic c=20f
Xwire_on_f0 on_f0 vss cparasitic c=10f
Xwire_on_b_f0 on_b_f0 vss cparasitic c=10f
Xwire_on_f1 on_f1 vss cparasitic c=10f
Xwire_on_b_f1 on_b_f1 vss cparasitic c=10f
Xwire_on_f2 on_f2 vss cparasitic c=10f
Xwire_on_b_f2 on_b_f2 vss cparasitic c=10f
Xwire_on_f3 on_f3 vss cparasitic c=10f
Xwire_on_b_f3 on_b_f3 vss cparasitic c=10f
Xwire_on_f4 on_f4 vss cparasitic c=10f
Xwire_on_b_f4 on_b_f4 vss cparasitic c=10f
Xwire_on_f5 on_f5 vss cparasitic c=10f
Xwire_on_b_f5 on_b_f5 vss cparasitic c=10f
Xwire_on_f6 on_f6 vss cparasitic c=10f
Xwire_on_b_f6 on_b_f6 vss cparasitic c=10f
Xwire_on_f7 on_f7 vss cparasitic c=10f
Xwire_on_b_f7 on_b_f7 vss cparasitic c=10f
Xwire_on_f8 on_f8 vss cparasitic c=10f
Xwire_on_b_f8 on_b_f8 vss cparasitic c=10f
Xwire_on_f9 on_f9 vss cparasitic c=10f
Xwire_on_b_f9 on_b_f9 vss cparasitic c=10f
Xwire_on_f10 on_f10 vss cparasitic c=10f
Xwire_on_b_f10 on_b_f10 vss cparasitic c=10f
Xwire_on_f11 on_f11 vss cparasitic c=10f
Xwire_on_b_f11 on_b_f11 vss cparasitic c=10f
Xwire_on_f12 on_f12 vss cparasitic c=10f
Xwire_on_b_f12 on_b_f12 vss cparasitic c=10f
Xwire_on_f13 on_f13 vss cparasitic c=10f
Xwire_on_b_f13 on_b_f13 vss cparasitic c=10f
Xwire_on_f14 on_f14 vss cparasitic c=10f
Xwire_on_b_f14 on_b_f14 vss cparasitic c=10f
Xwire_on_f15 on_f15 vss cparasitic c=10f
Xwire_on_b_f15 on_b_f15 vss cparasitic c=10f
.ends vdac_select
