* vdac tap switch, fine-string tap to the tap bus

.subckt vdac_tap_switch a b on on_b vdda vss
XN a on b vss sg13_hv_nmos w=2u l=0.45u    ; 1.1 to 1.8 kohm at tt, no DC current
XP a on_b b vdda sg13_hv_pmos w=4u l=0.4u  ; twice XN, flattens Ron over 1.2 to 2.2 V
.ends vdac_tap_switch
