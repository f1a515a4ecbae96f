* vdac coarse string

.subckt vdac_coarse c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 vss
XR0 c0 c1 vss rppd w=4u l=7.45u     ; Rc 500 ohm at tt, 8 kohm string; w 4u for matching
XR1 c1 c2 vss rppd w=4u l=7.45u
XR2 c2 c3 vss rppd w=4u l=7.45u
XR3 c3 c4 vss rppd w=4u l=7.45u
XR4 c4 c5 vss rppd w=4u l=7.45u
XR5 c5 c6 vss rppd w=4u l=7.45u
XR6 c6 c7 vss rppd w=4u l=7.45u
XR7 c7 c8 vss rppd w=4u l=7.45u
XR8 c8 c9 vss rppd w=4u l=7.45u
XR9 c9 c10 vss rppd w=4u l=7.45u
XR10 c10 c11 vss rppd w=4u l=7.45u
XR11 c11 c12 vss rppd w=4u l=7.45u
XR12 c12 c13 vss rppd w=4u l=7.45u
XR13 c13 c14 vss rppd w=4u l=7.45u
XR14 c14 c15 vss rppd w=4u l=7.45u
XR15 c15 c16 vss rppd w=4u l=7.45u
.ends vdac_coarse
