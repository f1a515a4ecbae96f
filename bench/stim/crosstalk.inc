* host stimulus of bench crosstalk, written by meas/benches/stimulus.py
.param tstop_ns=2570
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
vena ena_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 940n {1*vddd} 940.1n {0*vddd} 1120n {0*vddd} 1120.1n {1*vddd})
rena ena_src ena 50
venb enb_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 360n {1*vddd} 360.1n {0*vddd} 540n {0*vddd} 540.1n {1*vddd})
renb enb_src enb 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 50n {1*vddd} 50.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 840n {1*vddd} 840.1n {0*vddd} 1400n {0*vddd} 1400.1n {1*vddd} 1410n {1*vddd} 1410.1n {0*vddd} 1520n {0*vddd} 1520.1n {1*vddd} 1530n {1*vddd} 1530.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1600n {1*vddd} 1600.1n {0*vddd} 1660n {0*vddd} 1660.1n {1*vddd} 1670n {1*vddd} 1670.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1740n {1*vddd} 1740.1n {0*vddd} 1800n {0*vddd} 1800.1n {1*vddd} 1810n {1*vddd} 1810.1n {0*vddd} 1870n {0*vddd} 1870.1n {1*vddd} 1880n {1*vddd} 1880.1n {0*vddd} 1940n {0*vddd} 1940.1n {1*vddd} 1950n {1*vddd} 1950.1n {0*vddd} 2010n {0*vddd} 2010.1n {1*vddd} 2020n {1*vddd} 2020.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2090n {1*vddd} 2090.1n {0*vddd} 2150n {0*vddd} 2150.1n {1*vddd} 2160n {1*vddd} 2160.1n {0*vddd} 2220n {0*vddd} 2220.1n {1*vddd} 2230n {1*vddd} 2230.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2300n {1*vddd} 2300.1n {0*vddd} 2360n {0*vddd} 2360.1n {1*vddd} 2370n {1*vddd} 2370.1n {0*vddd} 2430n {0*vddd} 2430.1n {1*vddd} 2440n {1*vddd} 2440.1n {0*vddd} 2500n {0*vddd} 2500.1n {1*vddd} 2510n {1*vddd} 2510.1n {0*vddd})
rload load_src load 50
vaddr0 addr0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 830n {0*vddd} 830.1n {1*vddd} 1520n {1*vddd} 1520.1n {0*vddd} 2010n {0*vddd} 2010.1n {1*vddd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0n {0*vddd})
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 1870n {0*vddd} 1870.1n {1*vddd} 1940n {1*vddd} 1940.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd} 2430n {0*vddd} 2430.1n {1*vddd} 2500n {1*vddd} 2500.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 1400n {1*vddd} 1400.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2220n {0*vddd} 2220.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1870n {1*vddd} 1870.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2430n {1*vddd} 2430.1n {0*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1660n {1*vddd} 1660.1n {0*vddd} 1730n {0*vddd} 1730.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2290n {0*vddd} 2290.1n {1*vddd} 2360n {1*vddd} 2360.1n {0*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 1400n {0*vddd} 1400.1n {1*vddd} 1520n {1*vddd} 1520.1n {0*vddd} 1590n {0*vddd} 1590.1n {1*vddd} 1730n {1*vddd} 1730.1n {0*vddd} 1800n {0*vddd} 1800.1n {1*vddd} 2010n {1*vddd} 2010.1n {0*vddd} 2080n {0*vddd} 2080.1n {1*vddd} 2150n {1*vddd} 2150.1n {0*vddd} 2220n {0*vddd} 2220.1n {1*vddd} 2290n {1*vddd} 2290.1n {0*vddd} 2360n {0*vddd} 2360.1n {1*vddd})
rcode7 code7_src code7 50
