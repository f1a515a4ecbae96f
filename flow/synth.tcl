# vdac_ctrl onto sg13g2_stdcell at typical, for the transistor-level power bench
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

read_slang rtl/vdac_ctrl.sv --top vdac_ctrl
hierarchy -check -top vdac_ctrl
synth -top vdac_ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -D 10000
opt_clean -purge

# constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

tee -o $out/vdac_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/vdac_ctrl.v
write_json $out/vdac_ctrl.json
