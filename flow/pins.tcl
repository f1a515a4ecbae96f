# Host signals on the bottom edge, the level shifters' controls on the top edge
set_io_pin_constraint -pin_names {clk rst_n en load code[*] ready} -region bottom:*
set_io_pin_constraint -pin_names {sel_c[*] sel_f[*] bias_en buf_en clamp} -region top:*
