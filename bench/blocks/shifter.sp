* vdac level shifter delay
.include ../../ip/vdac_level_shifter.sp
.include ../../ip/vdac_end_switch.sp

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* VDDD-level control through a small source resistance
Vsource source 0 pulse(0 {vddd} 2n 100p 100p 20n 40n)
Rsource source in 200
Xwire_in in 0 cparasitic c=10f

* shifter loaded with one end switch and its gate wiring
Xshifter in on on_b 0 0 vddd vdda 0 vdac_level_shifter
Xwire_on on 0 cparasitic c=30f
Xwire_on_b on_b 0 cparasitic c=30f
Xswitch node_a node_b on on_b vdda 0 vdac_end_switch
Vnode node_a 0 1.7
Rnode node_b 0 10k

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 45n
let half_a = v(vdda)[0] / 2
let half_d = v(vddd)[0] / 2
meas tran up_s trig v(in) val=$&half_d rise=1 targ v(on) val=$&half_a rise=1
meas tran down_s trig v(in) val=$&half_d fall=1 targ v(on) val=$&half_a fall=1
meas tran up_b_s trig v(in) val=$&half_d rise=1 targ v(on_b) val=$&half_a fall=1
meas tran down_b_s trig v(in) val=$&half_d fall=1 targ v(on_b) val=$&half_a rise=1
let delay_up_ns = up_s * 1e9
let delay_down_ns = down_s * 1e9
let delay_up_b_ns = up_b_s * 1e9
let delay_down_b_ns = down_b_s * 1e9
print delay_up_ns delay_down_ns delay_up_b_ns delay_down_b_ns
.endc
.end
