* host stimulus of bench crosstalk, written by meas/benches/stimulus.py
.param tstop_ns=2820
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
vena ena_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 940n {1*vddd} 940.1n {0*vddd} 1120n {0*vddd} 1120.1n {1*vddd})
rena ena_src ena 50
venb enb_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 360n {1*vddd} 360.1n {0*vddd} 540n {0*vddd} 540.1n {1*vddd})
renb enb_src enb 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 50n {1*vddd} 50.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 840n {1*vddd} 840.1n {0*vddd} 1400n {0*vddd} 1400.1n {1*vddd} 1410n {1*vddd} 1410.1n {0*vddd} 1520n {0*vddd} 1520.1n {1*vddd} 1530n {1*vddd} 1530.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1610n {1*vddd} 1610.1n {0*vddd} 1680n {0*vddd} 1680.1n {1*vddd} 1690n {1*vddd} 1690.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1890n {0*vddd} 1890.1n {1*vddd} 1900n {1*vddd} 1900.1n {0*vddd} 1970n {0*vddd} 1970.1n {1*vddd} 1980n {1*vddd} 1980.1n {0*vddd} 2050n {0*vddd} 2050.1n {1*vddd} 2060n {1*vddd} 2060.1n {0*vddd} 2130n {0*vddd} 2130.1n {1*vddd} 2140n {1*vddd} 2140.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2220n {1*vddd} 2220.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2300n {1*vddd} 2300.1n {0*vddd} 2370n {0*vddd} 2370.1n {1*vddd} 2380n {1*vddd} 2380.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2510n {1*vddd} 2510.1n {0*vddd} 2580n {0*vddd} 2580.1n {1*vddd} 2590n {1*vddd} 2590.1n {0*vddd} 2660n {0*vddd} 2660.1n {1*vddd} 2670n {1*vddd} 2670.1n {0*vddd} 2740n {0*vddd} 2740.1n {1*vddd} 2750n {1*vddd} 2750.1n {0*vddd})
rload load_src load 50
vaddr0 addr0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 830n {0*vddd} 830.1n {1*vddd} 1520n {1*vddd} 1520.1n {0*vddd} 2130n {0*vddd} 2130.1n {1*vddd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0n {0*vddd})
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 1970n {0*vddd} 1970.1n {1*vddd} 2050n {1*vddd} 2050.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd} 2660n {0*vddd} 2660.1n {1*vddd} 2740n {1*vddd} 2740.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 1400n {1*vddd} 1400.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2370n {0*vddd} 2370.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1970n {1*vddd} 1970.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2660n {1*vddd} 2660.1n {0*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1680n {1*vddd} 1680.1n {0*vddd} 1810n {0*vddd} 1810.1n {1*vddd} 1890n {1*vddd} 1890.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2580n {1*vddd} 2580.1n {0*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1400n {0*vddd} 1400.1n {1*vddd} 1520n {1*vddd} 1520.1n {0*vddd} 1600n {0*vddd} 1600.1n {1*vddd} 1810n {1*vddd} 1810.1n {0*vddd} 1890n {0*vddd} 1890.1n {1*vddd} 2130n {1*vddd} 2130.1n {0*vddd} 2210n {0*vddd} 2210.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2370n {0*vddd} 2370.1n {1*vddd} 2500n {1*vddd} 2500.1n {0*vddd} 2580n {0*vddd} 2580.1n {1*vddd})
rcode7 code7_src code7 50
