* whole-macro testbench: supplies, references, bias source, load and the controller
vvdda vdda 0 {vdd}
* VDDD comes up over the first 3 ns. The operating point then sees VDDD absent, so the
* core's VDDD detector holds the clamp closed and OUT at VREFL, as after a real power-up;
* with VDDD present the controller's outputs would still be low there, before its reset
* takes hold, and OUT would start undefined.
vvddd vddd 0 pwl(0 0 1n 0 3n {vddd})

* references, each through 100 ohm
vrefh_src vrefh_src 0 2.2
rrefh vrefh_src vrefh 100
vrefl_src vrefl_src 0 1.2
rrefl vrefl_src vrefl 100

* IBIAS from a kit PMOS mirror on its own VDDA-level supply; vibias counts what it delivers
vbias_sup bias_sup 0 {vdd}
iref bias_ref 0 10u
xpref bias_ref bias_ref bias_sup bias_sup sg13_hv_pmos w=4u l=2u
xpout bias_out bias_ref bias_sup bias_sup sg13_hv_pmos w=4u l=2u
vibias bias_out ibias 0

cload out 0 2p

xctrl clk rst_n en load code0 code1 code2 code3 code4 code5 code6 code7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ bias_en buf_en clamp ready vddd 0 vdac_ctrl_dig

xdut vdda vddd 0 vrefh vrefl ibias out
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11
+ sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15
+ bias_en buf_en clamp vdac_analog
