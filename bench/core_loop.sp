vdac core loop gain, fed through the fine string's worst tap impedance
.include ../ip/vdac_core.sp

* input level, set per run from the control block
.param vin=1.702

* supplies and references
vvdda vdda 0 {vdd}
vrl rl 0 1.2
rrl rl vrefl 100

* IBIAS from a PMOS mirror on its own supply
vsupb supb 0 {vdd}
iref pref 0 10u
xpref pref pref supb supb sg13_hv_pmos w=10u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=10u l=2u ng=1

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

* source impedance of fine taps 7 and 8, the worst: 7.5 Rf in parallel with 8.5 Rf,
* 3.98 Rf or 31.9 kohm at tt with the fine unit of the ladder (rppd 2u x 61.4u)
vsrc src 0 {vin}
xra0 src ra1 0 rppd w=2u l=61.4u
xra1 ra1 ra2 0 rppd w=2u l=61.4u
xra2 ra2 ra3 0 rppd w=2u l=61.4u
xra3 ra3 ra4 0 rppd w=2u l=61.4u
xra4 ra4 ra5 0 rppd w=2u l=61.4u
xra5 ra5 ra6 0 rppd w=2u l=61.4u
xra6 ra6 ra7 0 rppd w=2u l=61.4u
xrah0 ra7 inp 0 rppd w=2u l=61.4u
xrah1 ra7 inp 0 rppd w=2u l=61.4u
xrb0 src rb1 0 rppd w=2u l=61.4u
xrb1 rb1 rb2 0 rppd w=2u l=61.4u
xrb2 rb2 rb3 0 rppd w=2u l=61.4u
xrb3 rb3 rb4 0 rppd w=2u l=61.4u
xrb4 rb4 rb5 0 rppd w=2u l=61.4u
xrb5 rb5 rb6 0 rppd w=2u l=61.4u
xrb6 rb6 rb7 0 rppd w=2u l=61.4u
xrb7 rb7 rb8 0 rppd w=2u l=61.4u
xrbh0 rb8 inp 0 rppd w=2u l=61.4u
xrbh1 rb8 inp 0 rppd w=2u l=61.4u
* tap bus
xctap inp 0 cparasitic c=15f

* core with its loop opened between OUT and FB
* 1 GH carries the DC feedback and 1 F injects the test signal at FB.
xcore inp fb out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p
lfb out fb 1g
cinj inj fb 1
vinj inj 0 dc 0 ac 1

* replicas of the tail and of the output-side split device, biased from the core's labelled nets
etail_d rep_tail_d 0 xcore.tail 0 1
etail_g rep_tail_g 0 xcore.nbias 0 1
xrep_tail rep_tail_d rep_tail_g 0 0 sg13_hv_nmos w=48u l=1u ng=12
esplit_g rep_split_g 0 xcore.dio 0 1
esplit_d rep_split_d 0 xcore.pc 0 1
xrep_split rep_split_d rep_split_g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4

.control
set num_threads=1
set worst_pm = 1000
set worst_gbw = 0
* codes 0, 128 and 255
foreach v 1.202 1.702 2.198
  alterparam vin = $v
  reset
  op
  echo "vin_v = $v"
  if $v = 1.202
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
  if $&pm < $worst_pm
    set worst_pm = $&pm
    set worst_gbw = $&gbw
  end
end
echo "pm_deg = $worst_pm"
echo "gbw_mhz = $worst_gbw"
.endc
.end
