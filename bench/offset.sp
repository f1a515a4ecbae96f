vdac core offset in unity gain
.include ../ip/vdac_core.sp

* supplies
vvdda vdda 0 {vdd}
vrl rl 0 1.2
rrl rl vrefl 100

* IBIAS from a PMOS mirror on its own supply
vsupb supb 0 {vdd}
iref pref 0 10u
xpref pref pref supb supb sg13_hv_pmos w=10u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=10u l=2u ng=1

* controls, powered up with the clamp open
vben ben 0 {vdd}
rben ben bias_en 100
vbenb benb 0 0
rbenb benb bias_en_b 100
vuen uen 0 {vdd}
ruen uen buf_en 100
vuenb uenb 0 0
ruenb uenb buf_en_b 100
vcl cl 0 0
rcl cl clamp 100

vin inp 0 1.7
xcore inp out out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p

.control
set num_threads=1
op
let offset = 1000*(v(out) - v(inp))
echo "offset_mv = $&offset"
.endc
.end
