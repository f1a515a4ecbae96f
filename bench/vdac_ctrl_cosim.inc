* vdac_ctrl RTL in Icarus through d_cosim, with kit buffers on every output

.subckt vdac_ctrl_dig clk rst_n ena enb load addr0 addr1 code0 code1 code2 code3 code4
+ code5 code6 code7 sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6
+ sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14
+ sel_c_a15 sel_c_a16 sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6
+ sel_f_a7 sel_f_a8 sel_f_a9 sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14
+ sel_f_a15 bias_en_a buf_en_a clamp_a readya sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3
+ sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9 sel_c_b10 sel_c_b11 sel_c_b12
+ sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16 sel_f_b0 sel_f_b1 sel_f_b2 sel_f_b3 sel_f_b4
+ sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12 sel_f_b13
+ sel_f_b14 sel_f_b15 bias_en_b buf_en_b clamp_b readyb vddd vss

* input bridges at half of VDDD
* d_cosim takes a Verilog vector MSB first, so every list runs from the top bit down
aadc [ code7 code6 code5 code4 code3 code2 code1 code0 addr1 addr0 load enb ena rst_n
+ clk ]
+ [ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_addr1 d_addr0
+ d_load d_enb d_ena d_rst_n d_clk ] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* controller
actrl [ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_addr1 d_addr0
+ d_load d_enb d_ena d_rst_n d_clk ]
+ [ q_readyb q_clamp_b q_buf_en_b q_bias_en_b q_sel_f_b15 q_sel_f_b14 q_sel_f_b13
+ q_sel_f_b12 q_sel_f_b11 q_sel_f_b10 q_sel_f_b9 q_sel_f_b8 q_sel_f_b7 q_sel_f_b6
+ q_sel_f_b5 q_sel_f_b4 q_sel_f_b3 q_sel_f_b2 q_sel_f_b1 q_sel_f_b0 q_sel_c_b16
+ q_sel_c_b15 q_sel_c_b14 q_sel_c_b13 q_sel_c_b12 q_sel_c_b11 q_sel_c_b10 q_sel_c_b9
+ q_sel_c_b8 q_sel_c_b7 q_sel_c_b6 q_sel_c_b5 q_sel_c_b4 q_sel_c_b3 q_sel_c_b2
+ q_sel_c_b1 q_sel_c_b0 q_readya q_clamp_a q_buf_en_a q_bias_en_a q_sel_f_a15
+ q_sel_f_a14 q_sel_f_a13 q_sel_f_a12 q_sel_f_a11 q_sel_f_a10 q_sel_f_a9 q_sel_f_a8
+ q_sel_f_a7 q_sel_f_a6 q_sel_f_a5 q_sel_f_a4 q_sel_f_a3 q_sel_f_a2 q_sel_f_a1
+ q_sel_f_a0 q_sel_c_a16 q_sel_c_a15 q_sel_c_a14 q_sel_c_a13 q_sel_c_a12 q_sel_c_a11
+ q_sel_c_a10 q_sel_c_a9 q_sel_c_a8 q_sel_c_a7 q_sel_c_a6 q_sel_c_a5 q_sel_c_a4
+ q_sel_c_a3 q_sel_c_a2 q_sel_c_a1 q_sel_c_a0 ] ctrl_rtl
.model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/vdac_ctrl.vvp"] delay=10p)

* output bridges, about 100 ps edges
adac [ q_readyb q_clamp_b q_buf_en_b q_bias_en_b q_sel_f_b15 q_sel_f_b14 q_sel_f_b13
+ q_sel_f_b12 q_sel_f_b11 q_sel_f_b10 q_sel_f_b9 q_sel_f_b8 q_sel_f_b7 q_sel_f_b6
+ q_sel_f_b5 q_sel_f_b4 q_sel_f_b3 q_sel_f_b2 q_sel_f_b1 q_sel_f_b0 q_sel_c_b16
+ q_sel_c_b15 q_sel_c_b14 q_sel_c_b13 q_sel_c_b12 q_sel_c_b11 q_sel_c_b10 q_sel_c_b9
+ q_sel_c_b8 q_sel_c_b7 q_sel_c_b6 q_sel_c_b5 q_sel_c_b4 q_sel_c_b3 q_sel_c_b2
+ q_sel_c_b1 q_sel_c_b0 q_readya q_clamp_a q_buf_en_a q_bias_en_a q_sel_f_a15
+ q_sel_f_a14 q_sel_f_a13 q_sel_f_a12 q_sel_f_a11 q_sel_f_a10 q_sel_f_a9 q_sel_f_a8
+ q_sel_f_a7 q_sel_f_a6 q_sel_f_a5 q_sel_f_a4 q_sel_f_a3 q_sel_f_a2 q_sel_f_a1
+ q_sel_f_a0 q_sel_c_a16 q_sel_c_a15 q_sel_c_a14 q_sel_c_a13 q_sel_c_a12 q_sel_c_a11
+ q_sel_c_a10 q_sel_c_a9 q_sel_c_a8 q_sel_c_a7 q_sel_c_a6 q_sel_c_a5 q_sel_c_a4
+ q_sel_c_a3 q_sel_c_a2 q_sel_c_a1 q_sel_c_a0 ]
+ [ b_readyb b_clamp_b b_buf_en_b b_bias_en_b b_sel_f_b15 b_sel_f_b14 b_sel_f_b13
+ b_sel_f_b12 b_sel_f_b11 b_sel_f_b10 b_sel_f_b9 b_sel_f_b8 b_sel_f_b7 b_sel_f_b6
+ b_sel_f_b5 b_sel_f_b4 b_sel_f_b3 b_sel_f_b2 b_sel_f_b1 b_sel_f_b0 b_sel_c_b16
+ b_sel_c_b15 b_sel_c_b14 b_sel_c_b13 b_sel_c_b12 b_sel_c_b11 b_sel_c_b10 b_sel_c_b9
+ b_sel_c_b8 b_sel_c_b7 b_sel_c_b6 b_sel_c_b5 b_sel_c_b4 b_sel_c_b3 b_sel_c_b2
+ b_sel_c_b1 b_sel_c_b0 b_readya b_clamp_a b_buf_en_a b_bias_en_a b_sel_f_a15
+ b_sel_f_a14 b_sel_f_a13 b_sel_f_a12 b_sel_f_a11 b_sel_f_a10 b_sel_f_a9 b_sel_f_a8
+ b_sel_f_a7 b_sel_f_a6 b_sel_f_a5 b_sel_f_a4 b_sel_f_a3 b_sel_f_a2 b_sel_f_a1
+ b_sel_f_a0 b_sel_c_a16 b_sel_c_a15 b_sel_c_a14 b_sel_c_a13 b_sel_c_a12 b_sel_c_a11
+ b_sel_c_a10 b_sel_c_a9 b_sel_c_a8 b_sel_c_a7 b_sel_c_a6 b_sel_c_a5 b_sel_c_a4
+ b_sel_c_a3 b_sel_c_a2 b_sel_c_a1 b_sel_c_a0 ] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* kit buffers
xbuf_sel_c_a0 sel_c_a0 b_sel_c_a0 vddd vss sg13g2_buf_1
xbuf_sel_c_a1 sel_c_a1 b_sel_c_a1 vddd vss sg13g2_buf_1
xbuf_sel_c_a2 sel_c_a2 b_sel_c_a2 vddd vss sg13g2_buf_1
xbuf_sel_c_a3 sel_c_a3 b_sel_c_a3 vddd vss sg13g2_buf_1
xbuf_sel_c_a4 sel_c_a4 b_sel_c_a4 vddd vss sg13g2_buf_1
xbuf_sel_c_a5 sel_c_a5 b_sel_c_a5 vddd vss sg13g2_buf_1
xbuf_sel_c_a6 sel_c_a6 b_sel_c_a6 vddd vss sg13g2_buf_1
xbuf_sel_c_a7 sel_c_a7 b_sel_c_a7 vddd vss sg13g2_buf_1
xbuf_sel_c_a8 sel_c_a8 b_sel_c_a8 vddd vss sg13g2_buf_1
xbuf_sel_c_a9 sel_c_a9 b_sel_c_a9 vddd vss sg13g2_buf_1
xbuf_sel_c_a10 sel_c_a10 b_sel_c_a10 vddd vss sg13g2_buf_1
xbuf_sel_c_a11 sel_c_a11 b_sel_c_a11 vddd vss sg13g2_buf_1
xbuf_sel_c_a12 sel_c_a12 b_sel_c_a12 vddd vss sg13g2_buf_1
xbuf_sel_c_a13 sel_c_a13 b_sel_c_a13 vddd vss sg13g2_buf_1
xbuf_sel_c_a14 sel_c_a14 b_sel_c_a14 vddd vss sg13g2_buf_1
xbuf_sel_c_a15 sel_c_a15 b_sel_c_a15 vddd vss sg13g2_buf_1
xbuf_sel_c_a16 sel_c_a16 b_sel_c_a16 vddd vss sg13g2_buf_1
xbuf_sel_f_a0 sel_f_a0 b_sel_f_a0 vddd vss sg13g2_buf_1
xbuf_sel_f_a1 sel_f_a1 b_sel_f_a1 vddd vss sg13g2_buf_1
xbuf_sel_f_a2 sel_f_a2 b_sel_f_a2 vddd vss sg13g2_buf_1
xbuf_sel_f_a3 sel_f_a3 b_sel_f_a3 vddd vss sg13g2_buf_1
xbuf_sel_f_a4 sel_f_a4 b_sel_f_a4 vddd vss sg13g2_buf_1
xbuf_sel_f_a5 sel_f_a5 b_sel_f_a5 vddd vss sg13g2_buf_1
xbuf_sel_f_a6 sel_f_a6 b_sel_f_a6 vddd vss sg13g2_buf_1
xbuf_sel_f_a7 sel_f_a7 b_sel_f_a7 vddd vss sg13g2_buf_1
xbuf_sel_f_a8 sel_f_a8 b_sel_f_a8 vddd vss sg13g2_buf_1
xbuf_sel_f_a9 sel_f_a9 b_sel_f_a9 vddd vss sg13g2_buf_1
xbuf_sel_f_a10 sel_f_a10 b_sel_f_a10 vddd vss sg13g2_buf_1
xbuf_sel_f_a11 sel_f_a11 b_sel_f_a11 vddd vss sg13g2_buf_1
xbuf_sel_f_a12 sel_f_a12 b_sel_f_a12 vddd vss sg13g2_buf_1
xbuf_sel_f_a13 sel_f_a13 b_sel_f_a13 vddd vss sg13g2_buf_1
xbuf_sel_f_a14 sel_f_a14 b_sel_f_a14 vddd vss sg13g2_buf_1
xbuf_sel_f_a15 sel_f_a15 b_sel_f_a15 vddd vss sg13g2_buf_1
xbuf_bias_en_a bias_en_a b_bias_en_a vddd vss sg13g2_buf_1
xbuf_buf_en_a buf_en_a b_buf_en_a vddd vss sg13g2_buf_1
xbuf_clamp_a clamp_a b_clamp_a vddd vss sg13g2_buf_1
xbuf_readya readya b_readya vddd vss sg13g2_buf_1
xbuf_sel_c_b0 sel_c_b0 b_sel_c_b0 vddd vss sg13g2_buf_1
xbuf_sel_c_b1 sel_c_b1 b_sel_c_b1 vddd vss sg13g2_buf_1
xbuf_sel_c_b2 sel_c_b2 b_sel_c_b2 vddd vss sg13g2_buf_1
xbuf_sel_c_b3 sel_c_b3 b_sel_c_b3 vddd vss sg13g2_buf_1
xbuf_sel_c_b4 sel_c_b4 b_sel_c_b4 vddd vss sg13g2_buf_1
xbuf_sel_c_b5 sel_c_b5 b_sel_c_b5 vddd vss sg13g2_buf_1
xbuf_sel_c_b6 sel_c_b6 b_sel_c_b6 vddd vss sg13g2_buf_1
xbuf_sel_c_b7 sel_c_b7 b_sel_c_b7 vddd vss sg13g2_buf_1
xbuf_sel_c_b8 sel_c_b8 b_sel_c_b8 vddd vss sg13g2_buf_1
xbuf_sel_c_b9 sel_c_b9 b_sel_c_b9 vddd vss sg13g2_buf_1
xbuf_sel_c_b10 sel_c_b10 b_sel_c_b10 vddd vss sg13g2_buf_1
xbuf_sel_c_b11 sel_c_b11 b_sel_c_b11 vddd vss sg13g2_buf_1
xbuf_sel_c_b12 sel_c_b12 b_sel_c_b12 vddd vss sg13g2_buf_1
xbuf_sel_c_b13 sel_c_b13 b_sel_c_b13 vddd vss sg13g2_buf_1
xbuf_sel_c_b14 sel_c_b14 b_sel_c_b14 vddd vss sg13g2_buf_1
xbuf_sel_c_b15 sel_c_b15 b_sel_c_b15 vddd vss sg13g2_buf_1
xbuf_sel_c_b16 sel_c_b16 b_sel_c_b16 vddd vss sg13g2_buf_1
xbuf_sel_f_b0 sel_f_b0 b_sel_f_b0 vddd vss sg13g2_buf_1
xbuf_sel_f_b1 sel_f_b1 b_sel_f_b1 vddd vss sg13g2_buf_1
xbuf_sel_f_b2 sel_f_b2 b_sel_f_b2 vddd vss sg13g2_buf_1
xbuf_sel_f_b3 sel_f_b3 b_sel_f_b3 vddd vss sg13g2_buf_1
xbuf_sel_f_b4 sel_f_b4 b_sel_f_b4 vddd vss sg13g2_buf_1
xbuf_sel_f_b5 sel_f_b5 b_sel_f_b5 vddd vss sg13g2_buf_1
xbuf_sel_f_b6 sel_f_b6 b_sel_f_b6 vddd vss sg13g2_buf_1
xbuf_sel_f_b7 sel_f_b7 b_sel_f_b7 vddd vss sg13g2_buf_1
xbuf_sel_f_b8 sel_f_b8 b_sel_f_b8 vddd vss sg13g2_buf_1
xbuf_sel_f_b9 sel_f_b9 b_sel_f_b9 vddd vss sg13g2_buf_1
xbuf_sel_f_b10 sel_f_b10 b_sel_f_b10 vddd vss sg13g2_buf_1
xbuf_sel_f_b11 sel_f_b11 b_sel_f_b11 vddd vss sg13g2_buf_1
xbuf_sel_f_b12 sel_f_b12 b_sel_f_b12 vddd vss sg13g2_buf_1
xbuf_sel_f_b13 sel_f_b13 b_sel_f_b13 vddd vss sg13g2_buf_1
xbuf_sel_f_b14 sel_f_b14 b_sel_f_b14 vddd vss sg13g2_buf_1
xbuf_sel_f_b15 sel_f_b15 b_sel_f_b15 vddd vss sg13g2_buf_1
xbuf_bias_en_b bias_en_b b_bias_en_b vddd vss sg13g2_buf_1
xbuf_buf_en_b buf_en_b b_buf_en_b vddd vss sg13g2_buf_1
xbuf_clamp_b clamp_b b_clamp_b vddd vss sg13g2_buf_1
xbuf_readyb readyb b_readyb vddd vss sg13g2_buf_1

.ends vdac_ctrl_dig
