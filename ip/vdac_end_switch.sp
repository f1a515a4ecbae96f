* vdac end switch, coarse node to fine-string end bus

.subckt vdac_end_switch a b on on_b vdda vss
* Minimum L is allowed here because the channel sees 2.4 V at most.
* Equal widths, so the gate overlap charges of the two devices cancel when the switch
* opens and the floating end bus takes only the channel-charge difference.
XN a gn b vss sg13_hv_nmos w=27u l=0.45u ng=3       ; Ron about 440 ohm at worst (ss 85 C), keeps a + b below 0.012 with bcs resistors too
XP a gp b vdda sg13_hv_pmos w=27u l=0.4u ng=3       ; as wide as XN, carries the upper half of the range

* gate resistors
* The gates turn off over about a nanosecond, so most of the channel charge leaves through
* the coarse node while the switch still conducts, and the tap switch, driven without
* them, is open before the end bus is kicked.
XRN on gn vss rppd w=0.5u l=19u     ; about 10 kohm
XRP on_b gp vss rppd w=0.5u l=19u   ; same as XRN
.ends vdac_end_switch
