* vdac_ctrl RTL in Icarus through d_cosim, with kit buffers on every output

.subckt vdac_ctrl_dig clk rst_n en load code0 code1 code2 code3 code4 code5
+ code6 code7 sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8
+ sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16 sel_f0 sel_f1
+ sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11
+ sel_f12 sel_f13 sel_f14 sel_f15 bias_en buf_en clamp ready vddd vss

* input bridges at half of VDDD
* d_cosim takes a Verilog vector MSB first, so both lists run from the top bit down
aadc [ code7 code6 code5 code4 code3 code2 code1 code0 load en rst_n clk ]
+ [ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+ d_en d_rst_n d_clk ] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* controller
actrl [ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load
+ d_en d_rst_n d_clk ]
+ [ q_ready q_clamp q_buf_en q_bias_en q_sel_f15 q_sel_f14 q_sel_f13 q_sel_f12
+ q_sel_f11 q_sel_f10 q_sel_f9 q_sel_f8 q_sel_f7 q_sel_f6 q_sel_f5 q_sel_f4
+ q_sel_f3 q_sel_f2 q_sel_f1 q_sel_f0 q_sel_c16 q_sel_c15 q_sel_c14 q_sel_c13
+ q_sel_c12 q_sel_c11 q_sel_c10 q_sel_c9 q_sel_c8 q_sel_c7 q_sel_c6 q_sel_c5
+ q_sel_c4 q_sel_c3 q_sel_c2 q_sel_c1 q_sel_c0 ] ctrl_rtl
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/vdac_ctrl.vvp"] delay=10p)

* output bridges, about 100 ps edges
adac [ q_ready q_clamp q_buf_en q_bias_en q_sel_f15 q_sel_f14 q_sel_f13
+ q_sel_f12 q_sel_f11 q_sel_f10 q_sel_f9 q_sel_f8 q_sel_f7 q_sel_f6 q_sel_f5
+ q_sel_f4 q_sel_f3 q_sel_f2 q_sel_f1 q_sel_f0 q_sel_c16 q_sel_c15 q_sel_c14
+ q_sel_c13 q_sel_c12 q_sel_c11 q_sel_c10 q_sel_c9 q_sel_c8 q_sel_c7 q_sel_c6
+ q_sel_c5 q_sel_c4 q_sel_c3 q_sel_c2 q_sel_c1 q_sel_c0 ]
+ [ b_ready b_clamp b_buf_en b_bias_en b_sel_f15 b_sel_f14 b_sel_f13 b_sel_f12
+ b_sel_f11 b_sel_f10 b_sel_f9 b_sel_f8 b_sel_f7 b_sel_f6 b_sel_f5 b_sel_f4
+ b_sel_f3 b_sel_f2 b_sel_f1 b_sel_f0 b_sel_c16 b_sel_c15 b_sel_c14 b_sel_c13
+ b_sel_c12 b_sel_c11 b_sel_c10 b_sel_c9 b_sel_c8 b_sel_c7 b_sel_c6 b_sel_c5
+ b_sel_c4 b_sel_c3 b_sel_c2 b_sel_c1 b_sel_c0 ] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* kit buffers
xbuf_sel_c0 sel_c0 b_sel_c0 vddd vss sg13g2_buf_1
xbuf_sel_c1 sel_c1 b_sel_c1 vddd vss sg13g2_buf_1
xbuf_sel_c2 sel_c2 b_sel_c2 vddd vss sg13g2_buf_1
xbuf_sel_c3 sel_c3 b_sel_c3 vddd vss sg13g2_buf_1
xbuf_sel_c4 sel_c4 b_sel_c4 vddd vss sg13g2_buf_1
xbuf_sel_c5 sel_c5 b_sel_c5 vddd vss sg13g2_buf_1
xbuf_sel_c6 sel_c6 b_sel_c6 vddd vss sg13g2_buf_1
xbuf_sel_c7 sel_c7 b_sel_c7 vddd vss sg13g2_buf_1
xbuf_sel_c8 sel_c8 b_sel_c8 vddd vss sg13g2_buf_1
xbuf_sel_c9 sel_c9 b_sel_c9 vddd vss sg13g2_buf_1
xbuf_sel_c10 sel_c10 b_sel_c10 vddd vss sg13g2_buf_1
xbuf_sel_c11 sel_c11 b_sel_c11 vddd vss sg13g2_buf_1
xbuf_sel_c12 sel_c12 b_sel_c12 vddd vss sg13g2_buf_1
xbuf_sel_c13 sel_c13 b_sel_c13 vddd vss sg13g2_buf_1
xbuf_sel_c14 sel_c14 b_sel_c14 vddd vss sg13g2_buf_1
xbuf_sel_c15 sel_c15 b_sel_c15 vddd vss sg13g2_buf_1
xbuf_sel_c16 sel_c16 b_sel_c16 vddd vss sg13g2_buf_1
xbuf_sel_f0 sel_f0 b_sel_f0 vddd vss sg13g2_buf_1
xbuf_sel_f1 sel_f1 b_sel_f1 vddd vss sg13g2_buf_1
xbuf_sel_f2 sel_f2 b_sel_f2 vddd vss sg13g2_buf_1
xbuf_sel_f3 sel_f3 b_sel_f3 vddd vss sg13g2_buf_1
xbuf_sel_f4 sel_f4 b_sel_f4 vddd vss sg13g2_buf_1
xbuf_sel_f5 sel_f5 b_sel_f5 vddd vss sg13g2_buf_1
xbuf_sel_f6 sel_f6 b_sel_f6 vddd vss sg13g2_buf_1
xbuf_sel_f7 sel_f7 b_sel_f7 vddd vss sg13g2_buf_1
xbuf_sel_f8 sel_f8 b_sel_f8 vddd vss sg13g2_buf_1
xbuf_sel_f9 sel_f9 b_sel_f9 vddd vss sg13g2_buf_1
xbuf_sel_f10 sel_f10 b_sel_f10 vddd vss sg13g2_buf_1
xbuf_sel_f11 sel_f11 b_sel_f11 vddd vss sg13g2_buf_1
xbuf_sel_f12 sel_f12 b_sel_f12 vddd vss sg13g2_buf_1
xbuf_sel_f13 sel_f13 b_sel_f13 vddd vss sg13g2_buf_1
xbuf_sel_f14 sel_f14 b_sel_f14 vddd vss sg13g2_buf_1
xbuf_sel_f15 sel_f15 b_sel_f15 vddd vss sg13g2_buf_1
xbuf_bias_en bias_en b_bias_en vddd vss sg13g2_buf_1
xbuf_buf_en buf_en b_buf_en vddd vss sg13g2_buf_1
xbuf_clamp clamp b_clamp vddd vss sg13g2_buf_1
xbuf_ready ready b_ready vddd vss sg13g2_buf_1

.ends vdac_ctrl_dig
