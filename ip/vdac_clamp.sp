* vdac output clamp to VREFL

.subckt vdac_clamp out vrefl clamp vss
* The clamp holds OUT while the buffer turns on and off, against the current that C1
* couples in as gp moves (up to about 300 uA for 2 ns) and a short PMOS push at
* power-down. At 120 um it has about 40 ohm at every corner, which keeps OUT within
* 3.5 LSB of VREFL. Its costs: the buffer's offset drives up to 250 uA into VREFL in
* the ten cycles where buffer and clamp meet, OUT carries about 0.1 pF and sub-nA of
* leakage when the clamp is open, and the clamp level shifter drives about 0.3 pF.
xmclamp out clamp vrefl vss sg13_hv_nmos w=120u l=0.6u ng=20
.ends vdac_clamp
