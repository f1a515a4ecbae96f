# The flow's synthesised vdac_ctrl as a SPICE subcircuit of kit cells, for the power bench
yosys -import

set netlist build/flow/results/ihp-sg13g2/vdac_ctrl/base/1_2_yosys.v
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set out build/synth

# Blackboxes with the pins in the kit netlist's order, since write_spice follows a cell's port order.
file mkdir $out
set source [open $cells]
set stubs [open $out/kit_cells.v w]
while {[gets $source line] >= 0} {
  if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*\S)} $line -> cell pins]} continue
  set pins [join [regexp -all -inline {\S+} $pins] ", "]
  puts $stubs "module $cell ($pins);\n  inout $pins;\nendmodule"
}
close $source
close $stubs
read_verilog -lib $out/kit_cells.v

read_verilog $netlist
hierarchy -check -top vdac_ctrl

# supplies as the last two ports
yosys cd vdac_ctrl
add -inout vddd 1
add -inout vss 1
tee -q -o $out/instances.txt select -list t:sg13g2_*
set listing [open $out/instances.txt]
foreach instance [split [string trim [read $listing]] "\n"] {
  set name [string range $instance [expr {[string first / $instance] + 1}] end]
  connect -port $name VDD vddd
  connect -port $name VSS vss
}
close $listing
yosys cd ..

# A top module would be written as bare instances, so the attribute goes.
setattr -mod -unset top vdac_ctrl
yosys rename vdac_ctrl vdac_ctrl_gates
write_spice -neg vss -pos vddd $out/vdac_ctrl.spice
