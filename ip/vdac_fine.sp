* vdac fine string

.subckt vdac_fine ea eb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* half unit at the ea end
XRA0 ea t0 vss rppd w=2u l=61.4u   ; Rf 8.0 kohm at tt, a = Rc / 16 Rf = 0.0039, room for small end switches
XRA1 ea t0 vss rppd w=2u l=61.4u

* 15 full units between taps
XR0 t0 t1 vss rppd w=2u l=61.4u    ; same unit as the half-unit pairs
XR1 t1 t2 vss rppd w=2u l=61.4u
XR2 t2 t3 vss rppd w=2u l=61.4u
XR3 t3 t4 vss rppd w=2u l=61.4u
XR4 t4 t5 vss rppd w=2u l=61.4u
XR5 t5 t6 vss rppd w=2u l=61.4u
XR6 t6 t7 vss rppd w=2u l=61.4u
XR7 t7 t8 vss rppd w=2u l=61.4u
XR8 t8 t9 vss rppd w=2u l=61.4u
XR9 t9 t10 vss rppd w=2u l=61.4u
XR10 t10 t11 vss rppd w=2u l=61.4u
XR11 t11 t12 vss rppd w=2u l=61.4u
XR12 t12 t13 vss rppd w=2u l=61.4u
XR13 t13 t14 vss rppd w=2u l=61.4u
XR14 t14 t15 vss rppd w=2u l=61.4u

* half unit at the eb end
XRB0 t15 eb vss rppd w=2u l=61.4u
XRB1 t15 eb vss rppd w=2u l=61.4u
.ends vdac_fine
