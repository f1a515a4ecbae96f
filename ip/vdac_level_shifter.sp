* vdac level shifter, VDDD logic to VDDA switch drive

.subckt vdac_level_shifter in out out_b hold_off hold_on vddd vdda vss

* input complement on VDDD
XNI in_b in vss vss sg13_hv_nmos w=2u l=0.45u          ; sees VDDD only, so minimum L
XPI in_b in vddd vddd sg13_hv_pmos w=10u l=0.4u ng=2   ; wide, hv PMOS has little overdrive at 1.08 V

* cross-coupled core
XN1 set_b in vss vss sg13_hv_nmos w=16u l=0.6u ng=4    ; wide, must win at ss -40 C, VDDA 3.6 V, VDDD 1.08 V, and lets DC sweeps at 1.08 V converge without gmin stepping
XN2 set in_b vss vss sg13_hv_nmos w=16u l=0.6u ng=4    ; same as XN1
XP1 set_b set vdda vdda sg13_hv_pmos w=0.5u l=1u       ; long and weak, loses to XN1
XP2 set set_b vdda vdda sg13_hv_pmos w=0.5u l=1u       ; same as XP1

* safe state while VDDD is absent
* With VDDD at 0 neither pull-down conducts and the latch would settle with out high.
* hold_off forces out low and hold_on forces out high; the unused one is tied to vss.
XNH1 set hold_off vss vss sg13_hv_nmos w=1u l=0.6u     ; beats XP2 easily, gate at full VDDA
XNH2 set_b hold_on vss vss sg13_hv_nmos w=1u l=0.6u    ; same as XNH1

* output drivers
* Both outputs are taken from node set, which XN2 pulls down as soon as
* in falls. The opening edge (out falling, out_b rising) therefore follows
* the fast pull-down, and only the closing edge waits for XP2, which widens
* the break-before-make gap. out drives the NMOS gate of the switch and
* out_b its PMOS gate.
XNA set_x set vss vss sg13_hv_nmos w=1u l=0.6u         ; small, keeps node set light
XPA set_x set vdda vdda sg13_hv_pmos w=2u l=0.5u       ; small, keeps node set light
XNB out set_x vss vss sg13_hv_nmos w=8u l=0.6u ng=2    ; end switch NMOS gate and wire
XPB out set_x vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4 ; end switch NMOS gate and wire
XNC set_y set_x vss vss sg13_hv_nmos w=2u l=0.6u       ; predriver for out_b
XPC set_y set_x vdda vdda sg13_hv_pmos w=5u l=0.5u     ; predriver for out_b
XND out_b set_y vss vss sg13_hv_nmos w=8u l=0.6u ng=2  ; end switch PMOS gate and wire
XPD out_b set_y vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4 ; end switch PMOS gate and wire
.ends vdac_level_shifter
