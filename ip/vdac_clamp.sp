* vdac output clamp to VREFL

.subckt vdac_clamp out vrefl clamp vdda vss
* The clamp holds OUT while the buffer turns on and off, against the current that C1
* couples in as gp moves (up to about 300 uA for 2 ns), a short PMOS push at power-down
* and the charge that code 0's end switches draw from VREFL when they first close.
* OUT follows VREFL through the clamp with a lag of its resistance times about 5 pF, so
* the clamp is 192 um (about 25 ohm). Its costs: the buffer's offset drives up to 400 uA
* into VREFL in the ten cycles where buffer and clamp meet, OUT carries about 0.15 pF
* and sub-nA of leakage when the clamp is open, and the gate takes about 0.5 pF.
xmclamp out gate vrefl vss sg13_hv_nmos w=192u l=0.6u ng=32

* gate resistor
* Driven straight from the level shifter, the gate rose in 0.4 ns and pushed its charge
* into VREFL and OUT faster than OUT could follow through the clamp (5.6 LSB in the
* pdown bench). This pass gate of about 10 kohm spreads the edge over about 5 ns, which
* still leaves the clamp fully on before the buffer turns off one cycle later.
xmgn clamp vdda gate vss sg13_hv_nmos w=1u l=1u ng=1
xmgp clamp vss gate vdda sg13_hv_pmos w=1u l=1u ng=1
.ends vdac_clamp
