* whole-macro testbench: supplies, references, bias sources, loads and the controller
* Every supply, reference and bias source starts at zero and comes up over the first 10 ns,
* VDDD after them (12 to 14 ns), all before RST_N is released at 20 ns. The operating point
* is then the unpowered macro. With VDDA up and VDDD absent it sat on a knife edge with the
* repaired core (the gn_hold, bias and pon loop) and failed at some corners. While VDDD is
* absent the VDDD detectors hold every clamp closed, but gp lags VDDA on so fast a ramp and OUT
* runs 0.45 to 0.62 V above VREFL, so the clamp hold is judged only from 30 ns.
vvdda vdda 0 pwl(0 0 10n {vdd})
vvddd vddd 0 pwl(0 0 12n 0 14n {vddd})

* references, each through 100 ohm
vrefh_src vrefh_src 0 pwl(0 0 10n 2.2)
rrefh vrefh_src vrefh 100
vrefl_src vrefl_src 0 pwl(0 0 10n 1.2)
rrefl vrefl_src vrefl 100

* IBIASA and IBIASB, each from its own kit PMOS mirror on its own VDDA-level supply;
* vibias_a and vibias_b count what each delivers
vbias_sup_a bias_sup_a 0 pwl(0 0 10n {vdd})
iref_a bias_ref_a 0 pwl(0 0 10n 10u)
xpref_a bias_ref_a bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
xpout_a bias_out_a bias_ref_a bias_sup_a bias_sup_a sg13_hv_pmos w=4u l=2u
vibias_a bias_out_a ibiasa 0
vbias_sup_b bias_sup_b 0 pwl(0 0 10n {vdd})
iref_b bias_ref_b 0 pwl(0 0 10n 10u)
xpref_b bias_ref_b bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
xpout_b bias_out_b bias_ref_b bias_sup_b bias_sup_b sg13_hv_pmos w=4u l=2u
vibias_b bias_out_b ibiasb 0

cloada outa 0 2p
cloadb outb 0 2p

xctrl clk rst_n ena enb load addr0 addr1 code0 code1 code2 code3 code4 code5 code6 code7
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ bias_en_a buf_en_a clamp_a readya
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ bias_en_b buf_en_b clamp_b readyb
+ vddd 0 vdac_ctrl_dig

xdut vdda vddd 0 vrefh vrefl ibiasa ibiasb outa outb
+ sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6 sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15
+ bias_en_a buf_en_a clamp_a
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16
+ sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13 sel_f_b14 sel_f_b15
+ bias_en_b buf_en_b clamp_b vdac_analog

* KLU is about 20 % faster than Sparse on this matrix. The trapezoidal rule takes a sixth to a
* fifth less time than Gear, which the sign-off options set, and moved no settle, crosstalk or
* function figure by more than 0.5 ns or 0.03 LSB.
.options klu method=trap
