* vdac VDDD detector, holds the level shifters while VDDD is absent

.subckt vdac_vddd_detect vddd hold vdda vss

* sense: VDDD against a long, weak load
XNS sense vddd vss vss sg13_hv_nmos w=1u l=1u        ; trips at 0.6 to 0.75 V of VDDD over the corners
XPL sense vss vdda vdda sg13_hv_pmos w=0.3u l=200u   ; about 0.2 uA while VDDD is present, none while absent
* As VDDA ramps, XPL's long channel inverts and draws about half of its charge from sense,
* which pulled sense to -0.45 V and dropped hold during the ramp. XCU lifts sense with VDDA
* instead, about four times that charge, and costs a few microseconds of hold delay when VDDD falls.
XCU sense vdda cap_cmim w=14u l=14u                  ; 0.3 pF, keeps sense near 0.75 VDDA over the ramp

* buffer to the hold net, high while VDDD is absent
XNA present sense vss vss sg13_hv_nmos w=1u l=0.6u   ; sense is weak, so this inverter is kept small
XPA present sense vdda vdda sg13_hv_pmos w=1u l=0.5u
XNB hold present vss vss sg13_hv_nmos w=2u l=0.6u    ; hold net and its gates, about 0.1 pF
XPB hold present vdda vdda sg13_hv_pmos w=4u l=0.5u
.ends vdac_vddd_detect
