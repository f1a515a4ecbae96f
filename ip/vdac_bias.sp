* vdac bias mirrors from the IBIAS pin

.subckt vdac_bias ibias bias_en bias_en_b nbias pbias vdda vss

* pin switch, opened in power-down so the external source delivers nothing
xmsw ibias bias_en nbias vss sg13_hv_nmos w=4u l=0.6u ng=1

* reference diode, unit of the buffer's NMOS sinks
xmref nbias nbias vss vss sg13_hv_nmos w=4u l=1u ng=1

* PMOS reference, 10 uA
xmnp pbias nbias vss vss sg13_hv_nmos w=4u l=1u ng=1
xmpref pbias pbias vdda vdda sg13_hv_pmos w=4u l=1u ng=1

* power-down pulls
xmoffn nbias bias_en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmoffp pbias bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
.ends vdac_bias
