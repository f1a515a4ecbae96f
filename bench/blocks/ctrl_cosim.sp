* vdac_ctrl alone in d_cosim, both channels, with kit buffers on every output
* Written by python3 -m meas.benches.ctrl --deck from the schedule in meas/benches/ctrl.py.
.include $ROOT/bench/vdac_ctrl_cosim.inc

vddd vddd 0 {vddd}

* clock, 100 MHz, rising edges at 5.05 ns + k x 10 ns
vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset released between a rising and a falling edge, as the host does
vrst rst_src 0 pwl(0 0 16.95n 0 17.05n {vddd})
rrst rst_src rst_n 50

* host inputs
vena ena_src 0 pwl(0 0 52.00n 0 52.10n {vddd} 702.00n {vddd} 702.10n 0)
rena ena_src ena 50
venb enb_src 0 pwl(0 0 102.00n 0 102.10n {vddd} 952.00n {vddd} 952.10n 0)
renb enb_src enb 50
vload load_src 0 pwl(0 0 32.00n 0 32.10n {vddd} 52.00n {vddd} 52.10n 0 62.00n 0 62.10n {vddd} 72.00n {vddd} 72.10n 0 502.00n 0 502.10n {vddd} 552.00n {vddd} 552.10n 0 602.00n 0 602.10n {vddd} 622.00n {vddd} 622.10n 0 642.00n 0 642.10n {vddd} 652.00n {vddd} 652.10n 0 752.00n 0 752.10n {vddd} 762.00n {vddd} 762.10n 0 882.00n 0 882.10n {vddd} 892.00n {vddd} 892.10n 0 922.00n 0 922.10n {vddd} 932.00n {vddd} 932.10n 0 1102.00n 0 1102.10n {vddd} 1112.00n {vddd} 1112.10n 0)
rload load_src load 50
vaddr0 addr0_src 0 pwl(0 0 42.00n 0 42.10n {vddd} 62.00n {vddd} 62.10n 0 512.00n 0 512.10n {vddd} 522.00n {vddd} 522.10n 0 532.00n 0 532.10n {vddd} 542.00n {vddd} 542.10n 0 642.00n 0 642.10n {vddd} 1102.00n {vddd} 1102.10n 0)
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0 0 62.00n 0 62.10n {vddd} 502.00n {vddd} 502.10n 0 532.00n 0 532.10n {vddd} 542.00n {vddd} 542.10n 0)
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0 0 42.00n 0 42.10n {vddd} 512.00n {vddd} 512.10n 0 532.00n 0 532.10n {vddd} 542.00n {vddd} 542.10n 0 602.00n 0 602.10n {vddd} 612.00n {vddd} 612.10n 0 882.00n 0 882.10n {vddd} 922.00n {vddd} 922.10n 0 1102.00n 0 1102.10n {vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0 0 62.00n 0 62.10n {vddd} 522.00n {vddd} 522.10n 0 532.00n 0 532.10n {vddd} 612.00n {vddd} 612.10n 0 1102.00n 0 1102.10n {vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0 0 42.00n 0 42.10n {vddd} 512.00n {vddd} 512.10n 0 532.00n 0 532.10n {vddd} 542.00n {vddd} 542.10n 0 602.00n 0 602.10n {vddd} 612.00n {vddd} 612.10n 0 642.00n 0 642.10n {vddd} 752.00n {vddd} 752.10n 0 922.00n 0 922.10n {vddd} 1102.00n {vddd} 1102.10n 0)
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0 0 62.00n 0 62.10n {vddd} 522.00n {vddd} 522.10n 0 532.00n 0 532.10n {vddd} 542.00n {vddd} 542.10n 0 602.00n 0 602.10n {vddd} 612.00n {vddd} 612.10n 0 642.00n 0 642.10n {vddd} 922.00n {vddd} 922.10n 0)
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0 0 62.00n 0 62.10n {vddd} 522.00n {vddd} 522.10n 0 532.00n 0 532.10n {vddd} 602.00n {vddd} 602.10n 0 612.00n 0 612.10n {vddd} 752.00n {vddd} 752.10n 0)
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0 0 42.00n 0 42.10n {vddd} 522.00n {vddd} 522.10n 0 542.00n 0 542.10n {vddd} 602.00n {vddd} 602.10n 0 642.00n 0 642.10n {vddd} 752.00n {vddd} 752.10n 0 922.00n 0 922.10n {vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0 0 62.00n 0 62.10n {vddd} 512.00n {vddd} 512.10n 0 752.00n 0 752.10n {vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0 0 32.00n 0 32.10n {vddd} 42.00n {vddd} 42.10n 0 62.00n 0 62.10n {vddd} 512.00n {vddd} 512.10n 0 752.00n 0 752.10n {vddd} 922.00n {vddd} 922.10n 0)
rcode7 code7_src code7 50

xctrl clk rst_n ena enb load addr0 addr1 code0 code1 code2 code3 code4
+ code5 code6 code7 sel_c_a0 sel_c_a1 sel_c_a2 sel_c_a3 sel_c_a4 sel_c_a5 sel_c_a6
+ sel_c_a7 sel_c_a8 sel_c_a9 sel_c_a10 sel_c_a11 sel_c_a12 sel_c_a13 sel_c_a14 sel_c_a15 sel_c_a16
+ sel_f_a0 sel_f_a1 sel_f_a2 sel_f_a3 sel_f_a4 sel_f_a5 sel_f_a6 sel_f_a7 sel_f_a8 sel_f_a9
+ sel_f_a10 sel_f_a11 sel_f_a12 sel_f_a13 sel_f_a14 sel_f_a15 bias_en_a buf_en_a clamp_a readya
+ sel_c_b0 sel_c_b1 sel_c_b2 sel_c_b3 sel_c_b4 sel_c_b5 sel_c_b6 sel_c_b7 sel_c_b8 sel_c_b9
+ sel_c_b10 sel_c_b11 sel_c_b12 sel_c_b13 sel_c_b14 sel_c_b15 sel_c_b16 sel_f_b0 sel_f_b1 sel_f_b2
+ sel_f_b3 sel_f_b4 sel_f_b5 sel_f_b6 sel_f_b7 sel_f_b8 sel_f_b9 sel_f_b10 sel_f_b11 sel_f_b12
+ sel_f_b13 sel_f_b14 sel_f_b15 bias_en_b buf_en_b clamp_b readyb
+ vddd 0 vdac_ctrl_dig

* level-shifter input load
cl_sel_c_a0 sel_c_a0 0 20f
cl_sel_c_a1 sel_c_a1 0 20f
cl_sel_c_a2 sel_c_a2 0 20f
cl_sel_c_a3 sel_c_a3 0 20f
cl_sel_c_a4 sel_c_a4 0 20f
cl_sel_c_a5 sel_c_a5 0 20f
cl_sel_c_a6 sel_c_a6 0 20f
cl_sel_c_a7 sel_c_a7 0 20f
cl_sel_c_a8 sel_c_a8 0 20f
cl_sel_c_a9 sel_c_a9 0 20f
cl_sel_c_a10 sel_c_a10 0 20f
cl_sel_c_a11 sel_c_a11 0 20f
cl_sel_c_a12 sel_c_a12 0 20f
cl_sel_c_a13 sel_c_a13 0 20f
cl_sel_c_a14 sel_c_a14 0 20f
cl_sel_c_a15 sel_c_a15 0 20f
cl_sel_c_a16 sel_c_a16 0 20f
cl_sel_f_a0 sel_f_a0 0 20f
cl_sel_f_a1 sel_f_a1 0 20f
cl_sel_f_a2 sel_f_a2 0 20f
cl_sel_f_a3 sel_f_a3 0 20f
cl_sel_f_a4 sel_f_a4 0 20f
cl_sel_f_a5 sel_f_a5 0 20f
cl_sel_f_a6 sel_f_a6 0 20f
cl_sel_f_a7 sel_f_a7 0 20f
cl_sel_f_a8 sel_f_a8 0 20f
cl_sel_f_a9 sel_f_a9 0 20f
cl_sel_f_a10 sel_f_a10 0 20f
cl_sel_f_a11 sel_f_a11 0 20f
cl_sel_f_a12 sel_f_a12 0 20f
cl_sel_f_a13 sel_f_a13 0 20f
cl_sel_f_a14 sel_f_a14 0 20f
cl_sel_f_a15 sel_f_a15 0 20f
cl_sel_c_b0 sel_c_b0 0 20f
cl_sel_c_b1 sel_c_b1 0 20f
cl_sel_c_b2 sel_c_b2 0 20f
cl_sel_c_b3 sel_c_b3 0 20f
cl_sel_c_b4 sel_c_b4 0 20f
cl_sel_c_b5 sel_c_b5 0 20f
cl_sel_c_b6 sel_c_b6 0 20f
cl_sel_c_b7 sel_c_b7 0 20f
cl_sel_c_b8 sel_c_b8 0 20f
cl_sel_c_b9 sel_c_b9 0 20f
cl_sel_c_b10 sel_c_b10 0 20f
cl_sel_c_b11 sel_c_b11 0 20f
cl_sel_c_b12 sel_c_b12 0 20f
cl_sel_c_b13 sel_c_b13 0 20f
cl_sel_c_b14 sel_c_b14 0 20f
cl_sel_c_b15 sel_c_b15 0 20f
cl_sel_c_b16 sel_c_b16 0 20f
cl_sel_f_b0 sel_f_b0 0 20f
cl_sel_f_b1 sel_f_b1 0 20f
cl_sel_f_b2 sel_f_b2 0 20f
cl_sel_f_b3 sel_f_b3 0 20f
cl_sel_f_b4 sel_f_b4 0 20f
cl_sel_f_b5 sel_f_b5 0 20f
cl_sel_f_b6 sel_f_b6 0 20f
cl_sel_f_b7 sel_f_b7 0 20f
cl_sel_f_b8 sel_f_b8 0 20f
cl_sel_f_b9 sel_f_b9 0 20f
cl_sel_f_b10 sel_f_b10 0 20f
cl_sel_f_b11 sel_f_b11 0 20f
cl_sel_f_b12 sel_f_b12 0 20f
cl_sel_f_b13 sel_f_b13 0 20f
cl_sel_f_b14 sel_f_b14 0 20f
cl_sel_f_b15 sel_f_b15 0 20f
cl_bias_en_a bias_en_a 0 20f
cl_buf_en_a buf_en_a 0 20f
cl_clamp_a clamp_a 0 20f
cl_readya readya 0 20f
cl_bias_en_b bias_en_b 0 20f
cl_buf_en_b buf_en_b 0 20f
cl_clamp_b clamp_b 0 20f
cl_readyb readyb 0 20f

.control
set filetype=binary
save v(vddd) v(clk) v(sel_c_a0) v(sel_c_a1) v(sel_c_a2) v(sel_c_a3) v(sel_c_a4) v(sel_c_a5) v(sel_c_a6) v(sel_c_a7) v(sel_c_a8) v(sel_c_a9)
save v(sel_c_a10) v(sel_c_a11) v(sel_c_a12) v(sel_c_a13) v(sel_c_a14) v(sel_c_a15) v(sel_c_a16) v(sel_f_a0) v(sel_f_a1) v(sel_f_a2) v(sel_f_a3) v(sel_f_a4)
save v(sel_f_a5) v(sel_f_a6) v(sel_f_a7) v(sel_f_a8) v(sel_f_a9) v(sel_f_a10) v(sel_f_a11) v(sel_f_a12) v(sel_f_a13) v(sel_f_a14) v(sel_f_a15) v(sel_c_b0)
save v(sel_c_b1) v(sel_c_b2) v(sel_c_b3) v(sel_c_b4) v(sel_c_b5) v(sel_c_b6) v(sel_c_b7) v(sel_c_b8) v(sel_c_b9) v(sel_c_b10) v(sel_c_b11) v(sel_c_b12)
save v(sel_c_b13) v(sel_c_b14) v(sel_c_b15) v(sel_c_b16) v(sel_f_b0) v(sel_f_b1) v(sel_f_b2) v(sel_f_b3) v(sel_f_b4) v(sel_f_b5) v(sel_f_b6) v(sel_f_b7)
save v(sel_f_b8) v(sel_f_b9) v(sel_f_b10) v(sel_f_b11) v(sel_f_b12) v(sel_f_b13) v(sel_f_b14) v(sel_f_b15) v(bias_en_a) v(buf_en_a) v(clamp_a) v(readya)
save v(bias_en_b) v(buf_en_b) v(clamp_b) v(readyb)
tran 0.1n 1210n 0 0.5n
write ctrl.raw
.endc
.end
