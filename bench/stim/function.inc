* host stimulus of bench function, written by meas/benches/stimulus.py
.param tstop_ns=4950
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
ven en_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 3650n {1*vddd} 3650.1n {0*vddd} 3900n {0*vddd} 3900.1n {1*vddd})
ren en_src en 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 40n {1*vddd} 40.1n {0*vddd} 450n {0*vddd} 450.1n {1*vddd} 460n {1*vddd} 460.1n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 860n {1*vddd} 860.1n {0*vddd} 1250n {0*vddd} 1250.1n {1*vddd} 1260n {1*vddd} 1260.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 2050n {0*vddd} 2050.1n {1*vddd} 2060n {1*vddd} 2060.1n {0*vddd} 2450n {0*vddd} 2450.1n {1*vddd} 2460n {1*vddd} 2460.1n {0*vddd} 2850n {0*vddd} 2850.1n {1*vddd} 2860n {1*vddd} 2860.1n {0*vddd} 3250n {0*vddd} 3250.1n {1*vddd} 3260n {1*vddd} 3260.1n {0*vddd} 4150n {0*vddd} 4150.1n {1*vddd} 4160n {1*vddd} 4160.1n {0*vddd} 4550n {0*vddd} 4550.1n {1*vddd} 4560n {1*vddd} 4560.1n {0*vddd})
rload load_src load 50
vcode0 code0_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2450n {1*vddd} 2450.1n {0*vddd} 2850n {0*vddd} 2850.1n {1*vddd} 3250n {1*vddd} 3250.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2450n {1*vddd} 2450.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2450n {1*vddd} 2450.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2450n {1*vddd} 2450.1n {0*vddd} 4150n {0*vddd} 4150.1n {1*vddd} 4550n {1*vddd} 4550.1n {0*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2050n {1*vddd} 2050.1n {0*vddd} 2450n {0*vddd} 2450.1n {1*vddd} 2850n {1*vddd} 2850.1n {0*vddd} 3250n {0*vddd} 3250.1n {1*vddd} 4150n {1*vddd} 4150.1n {0*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2050n {1*vddd} 2050.1n {0*vddd} 3250n {0*vddd} 3250.1n {1*vddd} 4150n {1*vddd} 4150.1n {0*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1650n {0*vddd} 1650.1n {1*vddd} 2050n {1*vddd} 2050.1n {0*vddd} 3250n {0*vddd} 3250.1n {1*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 850n {0*vddd} 850.1n {1*vddd} 1650n {1*vddd} 1650.1n {0*vddd} 3250n {0*vddd} 3250.1n {1*vddd} 4550n {1*vddd} 4550.1n {0*vddd})
rcode7 code7_src code7 50
