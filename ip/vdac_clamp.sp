* vdac output clamp to VREFL

.subckt vdac_clamp out vrefl clamp vss
* a few kohm on; kept small so a clamp closing early draws little from VREFL
xmclamp out clamp vrefl vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends vdac_clamp
