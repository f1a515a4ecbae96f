vdac buffer loop gain with the ladder on its input
.include ../ip/vdac_core.sp
.include ../ip/vdac_ladder.sp

* code under test, set per run from the control block
.param code=0
.param cseg={floor(code/16)}
.param fcode={code-16*floor(code/16)}
.param ftap={(cseg-2*floor(cseg/2)) > 0.5 ? 15-fcode : fcode}

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 2.2
rrh rh vrefh 100
vrl rl 0 1.2
rrl rl vrefl 100

* IBIASA and IBIASB, each from a PMOS mirror on its own supply
vsupb supb 0 {vdd}
iref pref 0 10u
xpref pref pref supb supb sg13_hv_pmos w=10u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=10u l=2u ng=1
vsupbb supbb 0 {vdd}
irefb prefb 0 10u
xprefb prefb prefb supbb supbb sg13_hv_pmos w=10u l=2u ng=1
xpoutb ibiasb prefb supbb supbb sg13_hv_pmos w=10u l=2u ng=1

* controls, powered up with the clamp open
vben ben 0 {vdd}
rben ben bias_en 100
vbenb benb 0 0
rbenb benb bias_en_b 100
vuen uen 0 {vdd}
ruen uen buf_en 100
vuenb uenb 0 0
ruenb uenb buf_en_b 100
vcl cl 0 0
rcl cl clamp 100

* ladder selects for the code
vsc0 sc0 0 {(cseg==0 || cseg==-1) ? vddd : 0}
rsc0 sc0 sel_c0 100
vsc1 sc1 0 {(cseg==1 || cseg==0) ? vddd : 0}
rsc1 sc1 sel_c1 100
vsc2 sc2 0 {(cseg==2 || cseg==1) ? vddd : 0}
rsc2 sc2 sel_c2 100
vsc3 sc3 0 {(cseg==3 || cseg==2) ? vddd : 0}
rsc3 sc3 sel_c3 100
vsc4 sc4 0 {(cseg==4 || cseg==3) ? vddd : 0}
rsc4 sc4 sel_c4 100
vsc5 sc5 0 {(cseg==5 || cseg==4) ? vddd : 0}
rsc5 sc5 sel_c5 100
vsc6 sc6 0 {(cseg==6 || cseg==5) ? vddd : 0}
rsc6 sc6 sel_c6 100
vsc7 sc7 0 {(cseg==7 || cseg==6) ? vddd : 0}
rsc7 sc7 sel_c7 100
vsc8 sc8 0 {(cseg==8 || cseg==7) ? vddd : 0}
rsc8 sc8 sel_c8 100
vsc9 sc9 0 {(cseg==9 || cseg==8) ? vddd : 0}
rsc9 sc9 sel_c9 100
vsc10 sc10 0 {(cseg==10 || cseg==9) ? vddd : 0}
rsc10 sc10 sel_c10 100
vsc11 sc11 0 {(cseg==11 || cseg==10) ? vddd : 0}
rsc11 sc11 sel_c11 100
vsc12 sc12 0 {(cseg==12 || cseg==11) ? vddd : 0}
rsc12 sc12 sel_c12 100
vsc13 sc13 0 {(cseg==13 || cseg==12) ? vddd : 0}
rsc13 sc13 sel_c13 100
vsc14 sc14 0 {(cseg==14 || cseg==13) ? vddd : 0}
rsc14 sc14 sel_c14 100
vsc15 sc15 0 {(cseg==15 || cseg==14) ? vddd : 0}
rsc15 sc15 sel_c15 100
vsc16 sc16 0 {(cseg==16 || cseg==15) ? vddd : 0}
rsc16 sc16 sel_c16 100
vsf0 sf0 0 {ftap==0 ? vddd : 0}
rsf0 sf0 sel_f0 100
vsf1 sf1 0 {ftap==1 ? vddd : 0}
rsf1 sf1 sel_f1 100
vsf2 sf2 0 {ftap==2 ? vddd : 0}
rsf2 sf2 sel_f2 100
vsf3 sf3 0 {ftap==3 ? vddd : 0}
rsf3 sf3 sel_f3 100
vsf4 sf4 0 {ftap==4 ? vddd : 0}
rsf4 sf4 sel_f4 100
vsf5 sf5 0 {ftap==5 ? vddd : 0}
rsf5 sf5 sel_f5 100
vsf6 sf6 0 {ftap==6 ? vddd : 0}
rsf6 sf6 sel_f6 100
vsf7 sf7 0 {ftap==7 ? vddd : 0}
rsf7 sf7 sel_f7 100
vsf8 sf8 0 {ftap==8 ? vddd : 0}
rsf8 sf8 sel_f8 100
vsf9 sf9 0 {ftap==9 ? vddd : 0}
rsf9 sf9 sel_f9 100
vsf10 sf10 0 {ftap==10 ? vddd : 0}
rsf10 sf10 sel_f10 100
vsf11 sf11 0 {ftap==11 ? vddd : 0}
rsf11 sf11 sel_f11 100
vsf12 sf12 0 {ftap==12 ? vddd : 0}
rsf12 sf12 sel_f12 100
vsf13 sf13 0 {ftap==13 ? vddd : 0}
rsf13 sf13 sel_f13 100
vsf14 sf14 0 {ftap==14 ? vddd : 0}
rsf14 sf14 sel_f14 100
vsf15 sf15 0 {ftap==15 ? vddd : 0}
rsf15 sf15 sel_f15 100

* channel B at the same code, closed on its own core, so the two channels load the
* string alike and either channel's loop is the one read here
xladder vrefh vrefl tap tapb
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ vddd vdda 0 vdac_ladder
xctap tap 0 cparasitic c=15f
xctapb tapb 0 cparasitic c=15f

* channel B's core in unity gain
xcoreb tapb outb outb ibiasb vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cloadb outb 0 2p

* core with its loop opened between OUT and FB
* 1 GH carries the DC feedback and 1 F injects the test signal at FB.
xcore tap fb out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p
lfb out fb 1g
cinj inj fb 1
vinj inj 0 dc 0 ac 1

* replicas of the tail and of the output-side split device, biased from the core's labelled nets
* Extraction renumbers the core's devices, so their saturation voltages are read here instead.
etail_d rep_tail_d 0 xcore.tail 0 1
etail_g rep_tail_g 0 xcore.nbias 0 1
xrep_tail rep_tail_d rep_tail_g 0 0 sg13_hv_nmos w=48u l=1u ng=12
esplit_g rep_split_g 0 xcore.dio 0 1
esplit_d rep_split_d 0 xcore.pc 0 1
xrep_split rep_split_d rep_split_g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4

.control
set num_threads=1
set filetype=binary
set worst_pm = 1000
set worst_gbw = 0
foreach c 0 8 128 136 240 248
  alterparam code = $c
  reset
  op
  echo "code = $c"
  let vin = v(tap)
  echo "vin_v = $&vin"
  if $c = 0
    let tail_margin = 1000*(v(xcore.tail) - @n.xrep_tail.nsg13_hv_nmos[vdss])
    echo "tail_margin_mv = $&tail_margin"
  end
  let split_vds = 1000*(v(vdda) - v(xcore.pc))
  let split_vdsat = 1000*abs(@n.xrep_split.nsg13_hv_pmos[vdss])
  echo "split_vds_mv = $&split_vds"
  echo "split_vdsat_mv = $&split_vdsat"
  ac dec 40 10k 2g
  let loop = -v(out)/v(fb)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0
  meas ac ph_ugf find loop_ph when loop_db=0
  let pm = 180 + ph_ugf
  let gbw = ugf/1e6
  echo "case_pm_deg = $&pm"
  echo "case_gbw_mhz = $&gbw"
  write loop_{$c}.raw loop_db loop_ph
  if $&pm < $worst_pm
    set worst_pm = $&pm
    set worst_gbw = $&gbw
  end
end
echo "pm_deg = $worst_pm"
echo "gbw_mhz = $worst_gbw"
.endc
.end
