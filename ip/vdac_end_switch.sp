* vdac end switch, coarse node to fine-string end bus

.subckt vdac_end_switch a b on on_b vdda vss
* Minimum L is allowed here because the channel sees 2.4 V at most.
XN a on b vss sg13_hv_nmos w=72u l=0.45u ng=8       ; Ron at most 85 ohm (ss 85 C, 2.0 V), so b below 0.0024
XP a on_b b vdda sg13_hv_pmos w=144u l=0.4u ng=16   ; twice XN, covers the upper half of the range
.ends vdac_end_switch
