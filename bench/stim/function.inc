* host stimulus of bench function, written by meas/benches/stimulus.py
.param tstop_ns=2060
vclk clk_src 0 pulse(0 {vddd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl(0n {0*vddd} 20n {0*vddd} 20.1n {1*vddd})
rrst_n rst_n_src rst_n 50
vena ena_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 1380n {1*vddd} 1380.1n {0*vddd} 1540n {0*vddd} 1540.1n {1*vddd})
rena ena_src ena 50
venb enb_src 0 pwl(0n {0*vddd} 50n {0*vddd} 50.1n {1*vddd} 1380n {1*vddd} 1380.1n {0*vddd} 1540n {0*vddd} 1540.1n {1*vddd})
renb enb_src enb 50
vload load_src 0 pwl(0n {0*vddd} 30n {0*vddd} 30.1n {1*vddd} 50n {1*vddd} 50.1n {0*vddd} 400n {0*vddd} 400.1n {1*vddd} 420n {1*vddd} 420.1n {0*vddd} 540n {0*vddd} 540.1n {1*vddd} 560n {1*vddd} 560.1n {0*vddd} 680n {0*vddd} 680.1n {1*vddd} 700n {1*vddd} 700.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 840n {1*vddd} 840.1n {0*vddd} 960n {0*vddd} 960.1n {1*vddd} 980n {1*vddd} 980.1n {0*vddd} 1100n {0*vddd} 1100.1n {1*vddd} 1120n {1*vddd} 1120.1n {0*vddd} 1240n {0*vddd} 1240.1n {1*vddd} 1260n {1*vddd} 1260.1n {0*vddd} 1780n {0*vddd} 1780.1n {1*vddd} 1800n {1*vddd} 1800.1n {0*vddd} 1920n {0*vddd} 1920.1n {1*vddd} 1940n {1*vddd} 1940.1n {0*vddd})
rload load_src load 50
vaddr0 addr0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 400n {1*vddd} 400.1n {0*vddd} 410n {0*vddd} 410.1n {1*vddd} 540n {1*vddd} 540.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 680n {1*vddd} 680.1n {0*vddd} 690n {0*vddd} 690.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 830n {0*vddd} 830.1n {1*vddd} 960n {1*vddd} 960.1n {0*vddd} 970n {0*vddd} 970.1n {1*vddd} 1100n {1*vddd} 1100.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1240n {1*vddd} 1240.1n {0*vddd} 1250n {0*vddd} 1250.1n {1*vddd} 1780n {1*vddd} 1780.1n {0*vddd} 1790n {0*vddd} 1790.1n {1*vddd} 1920n {1*vddd} 1920.1n {0*vddd} 1930n {0*vddd} 1930.1n {1*vddd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0n {0*vddd})
raddr1 addr1_src addr1 50
vcode0 code0_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 970n {0*vddd} 970.1n {1*vddd} 1110n {1*vddd} 1110.1n {0*vddd} 1250n {0*vddd} 1250.1n {1*vddd} 1780n {1*vddd} 1780.1n {0*vddd})
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 970n {0*vddd} 970.1n {1*vddd} 1100n {1*vddd} 1100.1n {0*vddd})
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 970n {0*vddd} 970.1n {1*vddd} 1100n {1*vddd} 1100.1n {0*vddd})
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 820n {0*vddd} 820.1n {1*vddd} 830n {1*vddd} 830.1n {0*vddd} 970n {0*vddd} 970.1n {1*vddd} 1100n {1*vddd} 1100.1n {0*vddd} 1780n {0*vddd} 1780.1n {1*vddd} 1790n {1*vddd} 1790.1n {0*vddd} 1930n {0*vddd} 1930.1n {1*vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 830n {0*vddd} 830.1n {1*vddd} 970n {1*vddd} 970.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd})
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd})
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 550n {0*vddd} 550.1n {1*vddd} 690n {1*vddd} 690.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1780n {0*vddd} 1780.1n {1*vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0n {0*vddd} 40n {0*vddd} 40.1n {1*vddd} 410n {1*vddd} 410.1n {0*vddd} 540n {0*vddd} 540.1n {1*vddd} 550n {1*vddd} 550.1n {0*vddd} 690n {0*vddd} 690.1n {1*vddd} 820n {1*vddd} 820.1n {0*vddd} 1110n {0*vddd} 1110.1n {1*vddd} 1250n {1*vddd} 1250.1n {0*vddd} 1780n {0*vddd} 1780.1n {1*vddd} 1790n {1*vddd} 1790.1n {0*vddd} 1930n {0*vddd} 1930.1n {1*vddd})
rcode7 code7_src code7 50
