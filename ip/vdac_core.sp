* vdac core: buffer, bias and clamp
.include vdac_buffer.sp
.include vdac_bias.sp
.include vdac_clamp.sp

.subckt vdac_core inp fb out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda vss
xbias ibias bias_en bias_en_b nbias pbias vdda vss vdac_bias

* inverting input on FB, tied to OUT one level up
xbuf inp fb out buf_en buf_en_b bias_en nbias pbias tail dio pc gp gn vdda vss vdac_buffer

xclamp out vrefl clamp vdda vss vdac_clamp
.ends vdac_core
