* host stimulus of bench model, written by meas/benches/stimulus.py
.param tstop_ns=870
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
vena ena_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd})
rena ena_src ena 50
venb enb_src 0 pwl(0n {0*vddd})
renb enb_src enb 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 50n {1*vddd} 50.1n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 510n {1*vddd} 510.1n {0*vddd} 620n {0*vddd} 620.1n {1*vddd} 630n {1*vddd} 630.1n {0*vddd} 740n {0*vddd} 740.1n {1*vddd} 750n {1*vddd} 750.1n {0*vddd})
rload load_src load 50
vaddr0 addr0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 500n {1*vddd} 500.1n {0*vddd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0n {0*vddd})
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd} 740n {0*vddd} 740.1n {1*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 500n {0*vddd} 500.1n {1*vddd} 620n {1*vddd} 620.1n {0*vddd} 740n {0*vddd} 740.1n {1*vddd})
rcode7 code7_src code7 50
