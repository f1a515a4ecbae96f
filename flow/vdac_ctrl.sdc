# vdac_ctrl at 100 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# host drive, and a level shifter input (41 to 61 fF at typical) with its wire on each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.07 [all_outputs]

# Port delays count from the registers' mean clock arrival, since the host sits on the same tree.
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n ena enb load addr[*] code[*]}]

# The host launches CODE, ADDR, LOAD and the ENs from its own registers and releases RST_N on a rising edge.
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs

# The level shifters latch nothing, so every output only has to settle within 2 ns of the edge
# that changes it, which leaves the shifters 3 ns of the 5 ns break-before-make gap.
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -max 3.0 -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay [all_outputs]
