* two devices below their rated lengths among legal ones
.subckt vdac_driver in out vdda vss
xnok out in vss vss sg13_hv_nmos w=2u l=0.6u
xpshort out in vdda vdda sg13_hv_pmos w=4u l=0.4u
.ends vdac_driver

.subckt vdac_end_switch a b on on_b vdda vss
xn a on b vss sg13_hv_nmos w=10u l=0.45u
xp a on_b b vdda sg13_hv_pmos w=20u l=0.4u
.ends vdac_end_switch

.subckt vdac_level_shifter in out out_b vddd vdda vss
xni in_b in vss vss sg13_hv_nmos w=2u l=0.45u
xnout out in_b vss vss sg13_hv_nmos w=2u l=450n
.ends vdac_level_shifter
