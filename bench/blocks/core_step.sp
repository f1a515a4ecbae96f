vdac core full-scale step through the ladder
.include ../../ip/vdac_core.sp
.include ../../ip/vdac_ladder.sp

* supplies and references
vvdda vdda 0 {vdd}
vlad vdda_ladder 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 2.2
rrh rh vrefh 100
vrl rl 0 1.2
rrl rl vrefl 100

* IBIAS from a PMOS mirror on its own supply
vsupb supb 0 {vdd}
iref pref 0 10u
xpref pref pref supb supb sg13_hv_pmos w=10u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=10u l=2u ng=1

* power-down sequence from 1100 ns: clamp, buffer, bias
vben ben 0 pwl(0 {vdd} 1120n {vdd} 1121n 0)
rben ben bias_en 100
vbenb benb 0 pwl(0 0 1120n 0 1121n {vdd})
rbenb benb bias_en_b 100
vuen uen 0 pwl(0 {vdd} 1110n {vdd} 1111n 0)
ruen uen buf_en 100
vuenb uenb 0 pwl(0 0 1110n 0 1111n {vdd})
ruenb uenb buf_en_b 100
vcl cl 0 pwl(0 0 1100n 0 1101n {vdd})
rcl cl clamp 100

* code 0 to 255 at 100 ns and back at 600 ns, old switches open 1 ns before new ones close
vsc0 sc0 0 pwl(0 {vddd} 100n {vddd} 101n 0 601n 0 602n {vddd})
rsc0 sc0 sel_c0 100
vsc1 sc1 0 pwl(0 {vddd} 100n {vddd} 101n 0 601n 0 602n {vddd})
rsc1 sc1 sel_c1 100
vsc2 sc2 0 0
rsc2 sc2 sel_c2 100
vsc3 sc3 0 0
rsc3 sc3 sel_c3 100
vsc4 sc4 0 0
rsc4 sc4 sel_c4 100
vsc5 sc5 0 0
rsc5 sc5 sel_c5 100
vsc6 sc6 0 0
rsc6 sc6 sel_c6 100
vsc7 sc7 0 0
rsc7 sc7 sel_c7 100
vsc8 sc8 0 0
rsc8 sc8 sel_c8 100
vsc9 sc9 0 0
rsc9 sc9 sel_c9 100
vsc10 sc10 0 0
rsc10 sc10 sel_c10 100
vsc11 sc11 0 0
rsc11 sc11 sel_c11 100
vsc12 sc12 0 0
rsc12 sc12 sel_c12 100
vsc13 sc13 0 0
rsc13 sc13 sel_c13 100
vsc14 sc14 0 0
rsc14 sc14 sel_c14 100
vsc15 sc15 0 pwl(0 0 101n 0 102n {vddd} 600n {vddd} 601n 0)
rsc15 sc15 sel_c15 100
vsc16 sc16 0 pwl(0 0 101n 0 102n {vddd} 600n {vddd} 601n 0)
rsc16 sc16 sel_c16 100
vsf0 sf0 0 {vddd}
rsf0 sf0 sel_f0 100
vsf1 sf1 0 0
rsf1 sf1 sel_f1 100
vsf2 sf2 0 0
rsf2 sf2 sel_f2 100
vsf3 sf3 0 0
rsf3 sf3 sel_f3 100
vsf4 sf4 0 0
rsf4 sf4 sel_f4 100
vsf5 sf5 0 0
rsf5 sf5 sel_f5 100
vsf6 sf6 0 0
rsf6 sf6 sel_f6 100
vsf7 sf7 0 0
rsf7 sf7 sel_f7 100
vsf8 sf8 0 0
rsf8 sf8 sel_f8 100
vsf9 sf9 0 0
rsf9 sf9 sel_f9 100
vsf10 sf10 0 0
rsf10 sf10 sel_f10 100
vsf11 sf11 0 0
rsf11 sf11 sel_f11 100
vsf12 sf12 0 0
rsf12 sf12 sel_f12 100
vsf13 sf13 0 0
rsf13 sf13 sel_f13 100
vsf14 sf14 0 0
rsf14 sf14 sel_f14 100
vsf15 sf15 0 0
rsf15 sf15 sel_f15 100

* channel B's switches held open
vsel_b_off sel_b_off 0 0
xladder vrefh vrefl tap tapb
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off
+ sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off sel_b_off
+ vddd vdda_ladder 0 vdac_ladder
xctap tap 0 cparasitic c=15f

xcore tap out out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p

.options klu method=trap

.control
set num_threads=1
save v(out) v(tap) i(vvdda) i(vsupb)
tran 0.1n 1400n 0 0.5n

* slew between 20 and 80 % of the step
let vlow = v(out)[0]
meas tran vhigh avg v(out) from=560n to=595n
meas tran vlow2 avg v(out) from=1060n to=1095n
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
meas tran t20u when v(out)=v20 rise=1 from=100n
meas tran t80u when v(out)=v80 rise=1 from=100n
meas tran t80d when v(out)=v80 fall=1 from=600n
meas tran t20d when v(out)=v20 fall=1 from=600n
let sr_up = 0.6*(vhigh - vlow)/(t80u - t20u)/1e6
let sr_down = 0.6*(vhigh - vlow)/(t20d - t80d)/1e6
echo "sr_up_vus = $&sr_up"
echo "sr_down_vus = $&sr_down"

* settling to 0.5 LSB from the input edge
let err_up = abs(v(out) - vhigh)
let err_down = abs(v(out) - vlow2)
meas tran tsu when err_up=1.95m cross=last from=100n to=595n
meas tran tsd when err_down=1.95m cross=last from=600n to=1095n
let settle_up = (tsu - 100n)*1e9
let settle_down = (tsd - 600n)*1e9
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"

* quiescent and power-down current from VDDA
meas tran iq avg i(vvdda) from=60n to=95n
meas tran ipd avg i(vvdda) from=1300n to=1400n
meas tran ipin avg i(vsupb) from=1300n to=1400n
let iq_ua = -iq*1e6
let ipd_ua = -ipd*1e6
let ibias_pd_ua = -ipin*1e6 - 10
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
.endc
.end
