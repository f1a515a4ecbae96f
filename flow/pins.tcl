# Host signals and READYs on the bottom edge, the level shifters' controls on the top edge
set_io_pin_constraint -pin_names {clk rst_n ena enb load addr[*] code[*] readya readyb} -region bottom:*
set_io_pin_constraint -pin_names {sel_c_a[*] sel_f_a[*] bias_en_a buf_en_a clamp_a
  sel_c_b[*] sel_f_b[*] bias_en_b buf_en_b clamp_b} -region top:*
