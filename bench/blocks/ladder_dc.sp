* vdac ladder DC linearity
.include ../../ip/vdac_ladder.sp

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefh vrefh_source 0 2.2
Rrefh vrefh_source vrefh 100
Vrefl vrefl_source 0 1.2
Rrefl vrefl_source vrefl 100

* controls, set per code below
Vsel_c0 sel_c0 0 0
Vsel_c1 sel_c1 0 0
Vsel_c2 sel_c2 0 0
Vsel_c3 sel_c3 0 0
Vsel_c4 sel_c4 0 0
Vsel_c5 sel_c5 0 0
Vsel_c6 sel_c6 0 0
Vsel_c7 sel_c7 0 0
Vsel_c8 sel_c8 0 0
Vsel_c9 sel_c9 0 0
Vsel_c10 sel_c10 0 0
Vsel_c11 sel_c11 0 0
Vsel_c12 sel_c12 0 0
Vsel_c13 sel_c13 0 0
Vsel_c14 sel_c14 0 0
Vsel_c15 sel_c15 0 0
Vsel_c16 sel_c16 0 0
Vsel_f0 sel_f0 0 0
Vsel_f1 sel_f1 0 0
Vsel_f2 sel_f2 0 0
Vsel_f3 sel_f3 0 0
Vsel_f4 sel_f4 0 0
Vsel_f5 sel_f5 0 0
Vsel_f6 sel_f6 0 0
Vsel_f7 sel_f7 0 0
Vsel_f8 sel_f8 0 0
Vsel_f9 sel_f9 0 0
Vsel_f10 sel_f10 0 0
Vsel_f11 sel_f11 0 0
Vsel_f12 sel_f12 0 0
Vsel_f13 sel_f13 0 0
Vsel_f14 sel_f14 0 0
Vsel_f15 sel_f15 0 0

* channel B's switches held open, so these are one channel's levels
Vsel_b_off sel_b_off 0 0
Xladder vrefh vrefl tap tapb sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16 sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
+ sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off
+ sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off
+ vddd vdda 0 vdac_ladder
Xbuffer_input tap 0 cparasitic c=100f

* lone units and one end switch for Rc, Rf and Ron
Vunit_c unit_c 0 1
Xunit_c unit_c 0 0 rppd w=4u l=7.45u
Vunit_f unit_f 0 1
Xunit_f unit_f 0 0 rppd w=2u l=61.4u
Vswitch_a switch_a 0 1.7
Vswitch_b switch_b 0 1.69
Xswitch switch_a switch_b vdda 0 vdda 0 vdac_end_switch

.options method=gear reltol=1e-4
.control
set num_threads=1

* Rc, Rf and the end switch Ron from 1.2 to 2.2 V
* Each op opens a plot of its own, so results are kept in const.
op
set result = $curplot
setplot const
let rc_ohm = -1 / {$result}.i(Vunit_c)
let rf_ohm = -1 / {$result}.i(Vunit_f)
let ron_mid_ohm = 0.01 / {$result}.i(Vswitch_b)
let ron_max_ohm = 0
let vddd_level = {$result}.v(vddd)
let ivdda_ua = -1e6 * {$result}.i(Vdda)
destroy $result
foreach level 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
  alter Vswitch_a dc = $level
  alter Vswitch_b dc = $level - 0.01
  op
  set result = $curplot
  setplot const
  let ron = 0.01 / {$result}.i(Vswitch_b)
  destroy $result
  if ron gt ron_max_ohm
    let ron_max_ohm = ron
  end
end
let ratio_a = rc_ohm / (16 * rf_ohm)
let ratio_b = 2 * ron_max_ohm / (16 * rf_ohm)
let ratio_sum = ratio_a + ratio_b
print ivdda_ua
print rc_ohm rf_ohm ron_mid_ohm ron_max_ohm ratio_a ratio_b ratio_sum

* all 256 codes
let levels = vector(256)
let code = 0
while code lt 256
  let segment = floor(code / 16)
  let fine = code - 16 * segment
  let odd = segment - 2 * floor(segment / 2)
  let tap_index = fine + odd * (15 - 2 * fine)
  let node = 0
  while node lt 17
    let level = vddd_level * ((node = segment) + (node = segment + 1))
    alter Vsel_c$&node dc = $&level
    let node = node + 1
  end
  let node = 0
  while node lt 16
    let level = vddd_level * (node = tap_index)
    alter Vsel_f$&node dc = $&level
    let node = node + 1
  end
  op
  set result = $curplot
  setplot const
  let levels[code] = {$result}.v(tap)
  destroy $result
  let code = code + 1
end

* DNL, endpoint INL and monotonicity
let codes = vector(256)
let lsb = (levels[255] - levels[0]) / 255
let steps = levels[1,255] - levels[0,254]
let dnl = steps / lsb - 1
let inl = (levels - levels[0] - codes * lsb) / lsb
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let monotonic = vecmin(steps) gt 0
let lsb_mv = lsb * 1000
let code0_v = levels[0]
let code255_v = levels[255]
print lsb_mv code0_v code255_v
print dnl_lsb inl_lsb monotonic
.endc
.end
