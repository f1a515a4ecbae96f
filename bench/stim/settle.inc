* host stimulus of bench settle, written by meas/benches/stimulus.py
.param tstop_ns=2240
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
vena ena_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd})
rena ena_src ena 50
venb enb_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd})
renb enb_src enb 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 50n {1*vddd} 50.1n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 370n {1*vddd} 370.1n {0*vddd} 490n {0*vddd} 490.1n {1*vddd} 500n {1*vddd} 500.1n {0*vddd} 620n {0*vddd} 620.1n {1*vddd} 630n {1*vddd} 630.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 760n {1*vddd} 760.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 890n {0*vddd} 890.1n {1*vddd} 900n {1*vddd} 900.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 970n {1*vddd} 970.1n {0*vddd} 1030n {0*vddd} 1030.1n {1*vddd} 1040n {1*vddd} 1040.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1120n {1*vddd} 1120.1n {0*vddd} 1240n {0*vddd} 1240.1n {1*vddd} 1260n {1*vddd} 1260.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1370n {1*vddd} 1370.1n {0*vddd} 1490n {0*vddd} 1490.1n {1*vddd} 1500n {1*vddd} 1500.1n {0*vddd} 1620n {0*vddd} 1620.1n {1*vddd} 1630n {1*vddd} 1630.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1760n {1*vddd} 1760.1n {0*vddd} 1820n {0*vddd} 1820.1n {1*vddd} 1830n {1*vddd} 1830.1n {0*vddd} 1890n {0*vddd} 1890.1n {1*vddd} 1900n {1*vddd} 1900.1n {0*vddd} 1960n {0*vddd} 1960.1n {1*vddd} 1970n {1*vddd} 1970.1n {0*vddd} 2030n {0*vddd} 2030.1n {1*vddd} 2040n {1*vddd} 2040.1n {0*vddd} 2110n {0*vddd} 2110.1n {1*vddd} 2120n {1*vddd} 2120.1n {0*vddd})
rload load_src load 50
vaddr0 addr0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 360n {1*vddd} 360.1n {0*vddd} 1250n {0*vddd} 1250.1n {1*vddd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0n {0*vddd})
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 1110n {1*vddd} 1110.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1960n {0*vddd} 1960.1n {1*vddd} 2110n {1*vddd} 2110.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 1110n {1*vddd} 1110.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1960n {0*vddd} 1960.1n {1*vddd} 2110n {1*vddd} 2110.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 1110n {1*vddd} 1110.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1960n {0*vddd} 1960.1n {1*vddd} 2110n {1*vddd} 2110.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 620n {0*vddd} 620.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 1240n {1*vddd} 1240.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1620n {0*vddd} 1620.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1960n {0*vddd} 1960.1n {1*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 890n {0*vddd} 890.1n {1*vddd} 960n {1*vddd} 960.1n {0*vddd} 1030n {0*vddd} 1030.1n {1*vddd} 1240n {1*vddd} 1240.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 1890n {0*vddd} 1890.1n {1*vddd} 1960n {1*vddd} 1960.1n {0*vddd} 2030n {0*vddd} 2030.1n {1*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 1030n {0*vddd} 1030.1n {1*vddd} 1240n {1*vddd} 1240.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 2030n {0*vddd} 2030.1n {1*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 360n {0*vddd} 360.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 750n {0*vddd} 750.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 1030n {0*vddd} 1030.1n {1*vddd} 1240n {1*vddd} 1240.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1750n {0*vddd} 1750.1n {1*vddd} 1820n {1*vddd} 1820.1n {0*vddd} 2030n {0*vddd} 2030.1n {1*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 490n {1*vddd} 490.1n {0*vddd} 620n {0*vddd} 620.1n {1*vddd} 750n {1*vddd} 750.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 1110n {1*vddd} 1110.1n {0*vddd} 1240n {0*vddd} 1240.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1360n {0*vddd} 1360.1n {1*vddd} 1490n {1*vddd} 1490.1n {0*vddd} 1620n {0*vddd} 1620.1n {1*vddd} 1750n {1*vddd} 1750.1n {0*vddd} 1820n {0*vddd} 1820.1n {1*vddd} 2110n {1*vddd} 2110.1n {0*vddd})
rcode7 code7_src code7 50
