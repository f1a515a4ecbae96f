* vdac output clamp to VREFL

.subckt vdac_clamp out vrefl clamp vdda vss
* The clamp holds OUT while the buffer turns on and off, against the current that C1
* couples in as gp moves (up to about 300 uA for 2 ns), a short PMOS push at power-down
* and the charge that code 0's end switches draw from VREFL when they first close.
* OUT follows VREFL through the clamp with a lag of its resistance times about 5 pF, so
* the clamp is 192 um (16 to 31 ohm over the corners). Its costs: the buffer's offset
* drives about 400 uA into VREFL in the ten cycles where buffer and clamp meet, and OUT
* carries about 0.15 pF and sub-nA of leakage when the clamp is open.
xmclamp out gate vrefl vss sg13_hv_nmos w=192u l=0.6u ng=32

* gate resistor
* Driven straight from the level shifter, the gate rose in 0.4 ns and pushed its charge
* into VREFL and OUT faster than OUT could follow. Through these two 1/1 um devices the
* gate passes half of VDDA 1.5 to 2 ns after its driver and 90 % of it after 11 to 15 ns:
* the NMOS brings it quickly to the threshold, the PMOS slowly over the top, where the
* channel charge moves. Longer devices leave the clamp half on when the buffer turns off
* one cycle later.
xmgn clamp vdda gate vss sg13_hv_nmos w=1u l=1u ng=1
xmgp clamp vss gate vdda sg13_hv_pmos w=1u l=1u ng=1
.ends vdac_clamp
