* vdac output buffer, two-stage class AB with pseudo-cascode compensation

.subckt vdac_buffer inp inn out buf_en buf_en_b bias_en nbias pbias tail dio pc gp gn vdda vss
* tail, dio, pc, gp and gn are ports so that benches can probe them on the drawn core

* input pair and tail
* 40 um2 each for offset; W/L 40 at 50 uA gives Vov about 0.15 V, for slew
xm1 dio inn tail vss sg13_hv_nmos w=40u l=1u ng=8
xm2 gp inp tail vss sg13_hv_nmos w=40u l=1u ng=8
* ten units of the bias diode, 100 uA; low Vdsat for headroom at code 0
* Two channels at mid-scale must fit 2.5 mW, so the tail gave up two units. Slew keeps
* above 37 V/us at the slow corners.
xmtail tail nbias vss vss sg13_hv_nmos w=40u l=1u ng=10

* split mirror load
* source side in triode, drain side saturated; W/L 40 each keeps Vsg near 1 V at 50 uA
xm3a dmid dio vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4
xm3b dio dio dmid vdda sg13_hv_pmos w=20u l=0.5u ng=4
xm4a pc dio vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4
xm4b gp dio pc vdda sg13_hv_pmos w=20u l=0.5u ng=4

* class AB bias currents, 20 uA through the floating pair
* two units of the bias mirrors
xmsrc gp pbias vdda vdda sg13_hv_pmos w=8u l=1u ng=2
xmsnk gn nbias vss vss sg13_hv_nmos w=8u l=1u ng=2

* floating class AB control, 10 uA each side
* matched to the top diode of each stack below
xmnab gp bn gn vss sg13_hv_nmos w=2u l=0.6u ng=1
xmpab gn bp gp vdda sg13_hv_pmos w=4u l=0.5u ng=1

* NMOS stack, 10 uA from pbias
xmsn bn pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1
xmdn1 bn bn bnmid vss sg13_hv_nmos w=2u l=0.6u ng=1
* 1/14 of the NMOS output device, for 140 uA of quiescent current
xmdn2 bnmid bnmid vss vss sg13_hv_nmos w=2.6u l=0.6u ng=1

* PMOS stack, 10 uA into nbias
xmsp bp nbias vss vss sg13_hv_nmos w=4u l=1u ng=1
xmdp1 bp bp bpmid vdda sg13_hv_pmos w=4u l=0.5u ng=1
* 1/14 of the PMOS output device
xmdp2 bpmid bpmid vdda vdda sg13_hv_pmos w=5.2u l=0.5u ng=1

* push-pull output, 140 uA quiescent for an output pole well above GBW at 2 pF
xmpo out gp vdda vdda sg13_hv_pmos w=72u l=0.5u ng=12
xmno out gn vss vss sg13_hv_nmos w=36u l=0.6u ng=6

* compensation, C2/C1 = 2 and C1 + C2 = 3.15 pF
* C1 1.05 pF from OUT to the first-stage output, sets GBW with the pair's gm
xc1 out gp cap_cmim w=26.46u l=26.46u
* C2 2.1 pF from OUT to the pseudo-cascode node, buys phase margin
xc2 out pc cap_cmim w=37.42u l=37.42u

* power-down: both output gates and the class AB stacks to their rails
* The output NMOS must come on after the PMOS at wake-up, or it pulls OUT down alone
* through the clamp, and go off after it at power-down, or the PMOS pushes OUT up.
* xswgn is therefore driven by gn_hold, which falls only once the output PMOS conducts, as
* sensed by xmdet. At power-down gn_hold still rises with BUF_EN low, a nanosecond or two
* before gp is up, and the clamp takes the PMOS's last push. A larger xswgp lifts gp faster but
* kicks OUT through C1, so it stays small.
xswgp gp buf_en vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
xswgn gn gn_hold vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xswbp bp buf_en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xswbn bn buf_en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* output PMOS sense, pon high once xmpo carries about a tenth of its quiescent current
* 2/9 of xmpo against half a bias unit, 5 uA while awake, to charge the pon track quickly
xmdet pon gp vdda vdda sg13_hv_pmos w=16u l=0.5u ng=2
xmdetl pon nbias vss vss sg13_hv_nmos w=2u l=1u ng=1

* gn_hold: up with BUF_EN low, down with BUF_EN high and pon high
* pull-up beats xswgn's threshold in under a nanosecond
xmhp gn_hold buf_en vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
xmhn gn_hold buf_en hmid vss sg13_hv_nmos w=4u l=0.6u ng=1
xmhs hmid pon vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* pseudo-cascode and diode nodes held at VDDA while the bias is off,
* so that neither is dragged through C2 or the mirror before a wake-up
* small, since they only hold nodes
xswpc pc bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xswdio dio bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
.ends vdac_buffer
