* vdac tap switch, fine-string tap to the tap bus

.subckt vdac_tap_switch a b on on_b vdda vss
* As small as the kit allows with margin, and of equal widths. The switch carries no DC
* current, and its own channel and overlap charge lands on the tap bus when it opens,
* where the buffer follows it.
XN a on b vss sg13_hv_nmos w=0.5u l=0.45u    ; up to 11 kohm at tt and 21 kohm at ss 85 C, beside 32 kohm of fine string
XP a on_b b vdda sg13_hv_pmos w=0.5u l=0.4u  ; as wide as XN, so the overlap charges cancel
.ends vdac_tap_switch
