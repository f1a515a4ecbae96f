Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures are from schematic runs at the corner named.

Ladder and level shifters
-------------------------

End switch on-resistance too high
   The first end switch (NMOS 40 um, PMOS 80 um) reached 129 ohm at 1.9 V at slow_cold, because both
   devices are weak at mid-range with body effect. A second cut at 60/120 um still gave 99 ohm at
   slow_hot, too close to the 100 ohm budget. The switch is now 72/144 um, 84 ohm at worst
   (slow_hot, 2.0 V), which keeps a + b at 0.0102 or less.

Shifter opening edge behind its closing edge at the crossing
   With a 6 um PMOS in the shifter's VDDD input inverter, the opening edge (1.74 ns) trailed the
   closing edge (1.30 ns) at ss, -40 C, VDDA 3.6 V, VDDD 1.08 V, because the hv PMOS has little
   overdrive at 1.08 V. Widening it to 10 um brought opening to 1.48 ns.

Ladder bench lost its results
   Each ``op`` in a ``.control`` loop opens a new plot, so vectors made with ``let`` vanished. Results
   are kept in the ``const`` plot instead.

Monotonic flag misread
   ``let monotonic = vecmin(steps) > 0`` took ``>`` as output redirection and wrote a file named ``0``.
   The deck uses ``gt`` and ``lt``.

Wrong-way step at full scale
   Codes 0 and 255 both use tap 0, so on a full-scale step the tap switch stayed closed while the
   old end switches opened. Their channel charge kicked the floating end buses (EA to 2.40 V) and
   the buffer followed, 170 mV the wrong way at typ. The tap now opens on every edge that changes
   the segment, through a toggle flop and its falling-edge copy, and closes with the new end
   switches. With the tap opened, the step still went 4.96 LSB the wrong way at typ (settle
   bench). The tap bus fell 25 mV when its own 2/4 um switch opened, and took part of the end-bus
   kick while both were turning off. A larger Rf (8 kohm) let the end switches shrink from 72/144
   to 24/24 um, with 10 kohm gate resistors so that most of their charge leaves through the
   coarse node, and the tap switch went to 0.5/0.5 um. The excursion is now 1.77 LSB at typ and
   2.14 LSB at fast_hot.

Tap bus capacitor broke the operating point
   A 150 fF cap_cmim on the tap bus, to dilute the tap switch's charge, made the settle bench's
   transient operating point fail at typ (timestep too small). The capacitor was taken out and the
   tap switch made smaller instead.

Shifters latched high with VDDD absent
   With VDDD at 0 the cross-coupled shifters settle with their outputs high. With the resized
   ladder and no hold devices, the supply bench at typ read 17 end switches and 16 taps closed,
   431 uA from VDDA, 2.1 mA of extra VREFH current and the whole 10 uA of IBIAS. A VDDD detector
   now drives hold devices in every shifter (switches open, bias and buffer off, clamp on). The
   ladder has a detector of its own, because benches use it alone and its ports stay as they are.

Core
----

Phase margin of the first buffer
   The first cut (C1 0.8 pF, C2 1.44 pF, 120 uA output stage) gave 46 degrees at 80 MHz at typ. The
   output pole sat too close to the unity-gain frequency and C1 was too small. The output stage was
   made 1.5 times larger (180 uA) and C1 raised.

Slew rate short of 40 V/us
   A pair of W/L 62 (50/0.8 um) at 100 uA with C1/C2 of 1.2/2.4 pF slewed down at 36.8 V/us at typ,
   because the pair's linear range (Itail/gm1) was too small for C1 + C2. The pair is now W/L 40
   (L 1 um) on a 120 uA tail with C1/C2 of 1.05/2.1 pF, 48.8 V/us down, with no slew boost.

Longer mirror devices cost phase margin
   Lengthening the split mirror devices to 1 um each, to lower offset, moved the mirror pole down and
   took the margin at typ from 74.6 to 61 degrees. The change was not kept, so the offset stays at
   8.9 mV (3 sigma of 30 samples) against the 7 mV buffer target.

Core layout
-----------

Wire loads refused by LVS
   The buffer and bias schematics still held their estimated wire loads (cparasitic), which LVS refuses
   as ideal elements that can't be drawn. They were removed once the core was drawn, since extraction
   now gives those capacitances.

First DRC run of the core
   Four kinds of error came back: ring contacts drawn twice where two sides of a tap ring meet (read
   as contact bars), via cuts of the plate stacks 0.21 um apart against 0.22 um, gate contacts off the
   5 nm grid, and a Metal2 notch where a square stack pad met the neighbouring strap. The ring's
   vertical sides now stop short of the corners, every coordinate is snapped to 5 nm, and stack cuts
   sit in one row on pads as tall as a strap.

INP beside FB over the core's height
   The channel tracks ran VDDA, VSS, INP, FB outward, and the input pair rows' gate straps ran INP above
   FB along the whole row, so the extracted core held 16.9 fF from INP to FB. FB is OUT one level up,
   so that charge lands on the tap bus while OUT slews. VSS now runs between the two, as a track in the
   channel and as the pair rows' dummy-gate strap between the INP and FB gate straps. The extracted
   core now holds 0.55 fF from INP to FB, most of it where FB's gate drops cross the INP strap
   (``signoff extract signoff/vdac_core.toml vdac_core``).

Split mirror drawn one-sided
   The split mirror stood as xm3a, xm4a, xm3b, xm4b in one row, so the diode side's and the output
   side's centroids were a device pitch apart, and the outer devices sat at the row ends with no
   dummies. Each device is now drawn in two halves in the order 3a, 4a, 4b, 3b, 3b, 4b, 4a, 3a, with a
   gate-tied PMOS dummy at each end (gate, source and drain on VDDA, which LVS drops). Every device's
   centroid is the row's centre, so a linear gradient no longer offsets the mirror. The offset row does
   not see this, because Monte Carlo draws random mismatch per device whatever its place: it reads
   -7.69 to 4.66 mV (3 sigma of 30 samples, typ, extracted core) against -7.73 to 5.34 mV with the old
   order. Its limit row stays met, with little room, and a lower offset needs larger input and mirror
   devices rather than placement. The loop's phase margin on the redrawn core stays 72.8 to 76.7 deg at
   the four corners (``signoff run signoff/vdac_core.toml``).

Controller and co-simulation
----------------------------

Output vector wider than 32 bits
   A 37-bit output port made ngspice hang after the operating point, because the Icarus shim of
   d_cosim passes one 32-bit word per port. The wrapper splits the outputs into a 5-bit and a
   32-bit port, and d_cosim joins ports in order, so the node list is unchanged.

Bits in the wrong order
   d_cosim maps the first node of its list to a port's top bit. Both node lists in
   ``bench/vdac_ctrl_cosim.inc`` run from the top bit down.

One-nanosecond bridges
   d_cosim and adc_bridge default to 1 ns of delay. Every bridge and the co-simulation now have
   their delays and edges set (10 ps and 100 ps).

Controller bench lost its vectors after linearize
   The tap and Off checks sample the enables by index, so the bench linearizes the transient.
   ``linearize`` opens a new plot, and vectors made with ``let`` before it were no longer found. It
   now runs right after ``tran``, ahead of every measurement.

Two-channel controller over the power budget
   With both channels the synthesised controller has 210 flops, and at transistor level it drew
   448 to 473 uA from VDDD over the first cycles of wake-up (0.54 mW at typ, power bench), with
   both cores at mid-scale the macro came to 3.10 mW against 2.5. Almost all of it was the clock
   pins of the 164 enable flops, which change only when a code is applied. Each channel's
   rising-edge and falling-edge groups now run on a kit latch-based clock gate
   (sg13g2_lgcp_1), enabled on an applied code, on the cycle after a tap opens and on the first
   falling edge after reset. The controller fell to 0.15 mW in the same run. An Icarus bench
   that drove the old and the gated RTL side by side with 200000 cycles of random loads, ENs and
   resets found no difference on any output.

Real-number model
-----------------

Two-pole model settled early
   The model first settled as a two-pole loop whose natural frequency and damping came from the
   loop's crossover and phase margin (wn = wc / sqrt(cos pm)). Against the whole macro on the
   extracted core it read full-scale settling 24.2 % early at typ, 29.7 % at slow_hot, 14.1 % at
   fast_hot and 36.4 % at slow_cold (model bench, ``signoff sim signoff/vdac.toml model``), worst on
   the step down. The buffer's loop gain flattens just below crossover, where the compensation zero
   sits (``|L|`` times f rises from 42.5 MHz mid-band to about 59 MHz at 100 MHz at typ), so the closed
   loop behaves close to one pole at the crossover, and a 20 mV step on transistors ends with a slow
   tail of about 3.5 ns, which two interacting poles cannot give. These attempts also missed:

   .. list-table:: settle_error_pct at typ, slow_hot, fast_hot and slow_cold
      :header-rows: 1

      * - Attempt
        - typ
        - slow_hot
        - fast_hot
        - slow_cold
      * - two-pole loop, second pole inside the rate-limited loop
        - 12.8
        - 30.4
        - 10.6
        - 35.4
      * - two-pole fit to the mid-band GBW
        - 8.2
        - 32.0
        - 22.9
        - 23.7
      * - tanh-shaped end of slewing
        - 18.2
        - 27.1
        - 8.3
        - 31.2

   The model now slews until it is within SR/wc of the tap bus, settles with one pole at the
   measured crossover wc, and OUT follows through the second pole at wc tan(pm). That gives 11.0,
   8.3, 0.2 and 11.0 % at the four corners. What is left is the tap bus, which the buffer's input
   pushes 14 to 22 mV past its level while OUT slews. At the slow corners it then relaxes slowly,
   and OUT on transistors overshoots by 0.6 to 0.7 LSB, which sets their time up. A model of that
   push needs a gain per direction, two more parameters, and was not kept.

One string lag for every code
   The model moved the tap bus with one lag, the mean of the 20 to 80 % lags of the full-scale steps
   (2.3 ns at typ, 3.8 ns at slow_hot). Codes 0 and 255 sit on tap 0 of the string's end segments,
   9 to 15 kohm from the bus at typ, while the mid-string taps see up to 43 kohm, so a step from code 0
   to 136 settles 26 ns later on transistors than a full-scale one at typ (61.8 against 35.5 ns). The
   model bench now reads each code's source resistance at the tap bus from a second DC sweep of the
   ladder with 0.1 uA pushed into the bus, and the parameter file carries a lag per code, that
   resistance times one bus capacitance. Where that capacitance comes from was tried three ways
   (model bench, extracted core, model_settle and model_mid_settle in %):

   .. list-table::
      :header-rows: 1

      * - Bus capacitance
        - typ
        - slow_cold
        - slow_hot
        - fast_hot
      * - mean of the full-scale steps (200 fF at typ)
        - 7.6, 7.4
        - 16.2, 5.9
        - 20.6, 5.4
        - not run
      * - full-scale step up alone (161 fF at typ)
        - 7.7, 21.1
        - not run
        - not run
        - 6.3, 10.9
      * - 15 LSB step onto code 255 (170 fF at typ)
        - 7.6, 17.9
        - 6.9, 17.5
        - 9.8, 13.5
        - 6.3, 12.2

   The redrawn core's INP no longer picks up OUT, so the transistors' full-scale step up at slow_hot
   settles in 41.8 ns instead of 50.3 ns, and the model lost the margin that its short single lag had
   given it there. The small step is the one kept. It keeps the buffer linear and moves one tap switch
   over 60 mV, and it gives 170 to 177 fF at every corner, but it leaves the mid-string step 12 to
   18 % early, and model_mid_settle is missed at typ (50.7 against 61.8 ns) and slow_cold (58.0
   against 70.3 ns).

   The cause is the ladder's own capacitance, spread along the string. An AC run of the ladder alone
   at typ, with an AC current into the bus at 100 kHz at each code, gives 0.84 ns at code 0 (94 fF times
   9.0 kohm) but 5.54 ns at code 136 (137 fF times 40.4 kohm), so a lag of the form R times one C
   can't fit both ends and the middle. A lag per code taken as the ladder's own time constant plus
   its resistance times the core's input capacitance (86 fF at typ, from the small step) would give
   about 9.0 ns at code 136 against 7.3 ns now. That run was not kept: ngspice grew by about 75 MB
   with each of the 256 AC analyses and reached 19 GB near code 248. It needs the codes split over
   several short runs, or the 16 taps of a few segments only.

String's own time constant per code
   Since the clamp was redrawn (120/0.6 um), the single-capacitance version reads 3.43 and 10.32 % at
   typ, with the transistors' mid-string step at 63.1 ns and the model's at 56.5 ns. The lag of each
   code is now the ladder's own time constant at that code plus the code's source resistance times the
   capacitance that the buffer's input adds to the tap bus, and the model adds the two itself from the
   parameter file. An AC run of the ladder alone, with an AC current into the tap bus at 1 MHz, gives
   the string's constant as -Im(Z) / (w Re(Z)). Every code needs an operating point of its own, and
   each of them falls back to gmin stepping as the shifter latches flip (about 0.7 s a code at typ),
   so all 256 codes take about three minutes. The run alters the code source in one deck and appends
   each result to a text file, and ngspice stays at 140 MB even over all 256 codes, where the earlier
   run with alterparam and reset grew to 19 GB.

   The bench visits 28 codes: every tap of segment 8, and fine codes 0, 7 and 15 of segments 0, 4, 12
   and 15. Segment 8 gives the shape along the fine string. The other segments differ from it through
   their place on the coarse string and the bias of their end switches, and that shift is taken
   linearly between the sampled fine codes and then between the sampled segments. Against all 256 codes
   at typ the interpolation is within 0.09 ns (3.7 %). The input capacitance is the small step's lag
   less the string's constant at code 255, divided by that code's resistance. The string run adds 10
   to 19 s to the bench.

   .. list-table:: Model bench, extracted core
      :header-rows: 1

      * - Corner
        - String at codes 0, 136, 255, ns
        - Input, fF
        - Lag at 136, ns
        - model_settle, %
        - model_mid_settle, %
        - Mid-string step, model and transistors, ns
      * - typ
        - 0.84, 5.54, 1.26
        - 92.0
        - 9.26
        - 3.43
        - 9.02
        - 68.7, 63.1
      * - slow_cold
        - 0.96, 6.42, 1.66
        - 90.5
        - 10.68
        - 8.53
        - 7.19
        - 76.8, 71.6
      * - slow_hot
        - 1.21, 6.69, 2.01
        - 91.9
        - 11.49
        - 11.83
        - 8.40
        - 83.5, 77.0
      * - fast_hot
        - 0.73, 4.79, 0.86
        - 100.8
        - 8.45
        - 4.94
        - 14.54
        - 64.1, 56.0

   The mid-string step now settles 7 to 15 % late in the model, closest to the limit at fast_hot. On
   transistors at typ the tap bus of the step from 0 to 136 falls from 76 % to 4 % of its step in 26 ns
   after its tap closes and then decays with 7.8 to 8.7 ns, against the model's 9.26 ns. The sum of
   the two constants is the bus's mean response, which is its slowest pole only for a string with one
   pole, and we take the cause to be the string's faster poles.

   We first took the input capacitance to be too large instead, since the small step reads it while
   the input pair may not follow, and an AC run of the core as a unity-gain follower at 1.7 V would
   give the bootstrapped value. That run gives 87.5 fF at typ, against 92.0 fF from the small step,
   so it would shorten the lag at code 136 by 0.2 ns only and was not kept. What remains is to take
   the bus's slowest pole from the string's impedance over frequency with the input capacitance
   attached, from the same AC runs at a few frequencies.

Ideal clamp
   While CLAMP was high the model pulled OUT to VREFL with one time constant, whatever the buffer did,
   so it could not show the buffer driving against the clamp in wake-up (buffer on 10 cycles before the
   clamp opens) and power-down (clamp on one cycle before the buffer turns off). The model bench now
   closes the clamp on the running buffer at code 255 for 40 ns before powering down. OUT's drop and
   the rise of the VREFL source's current give the clamp's on-resistance (3.75 kohm at typ) and the
   buffer's resistance against it (5.2 ohm at typ). While both are on, the model's OUT relaxes to the
   point where the two resistances divide the span from VREFL to the loop's level, and with the buffer
   off it goes to VREFL at the measured clamp time constant. At these strengths the buffer wins by far
   (OUT 0.14 % of its height above VREFL below its driven level at typ). OUT's rise after BUF_EN falls,
   where the output PMOS turns off after the NMOS, is a transient of the buffer's own turn-off that the
   model does not carry.

   With the clamp redrawn at 120/0.6 um the bench reads 96 ohm of clamp against 18 ohm of buffer at
   typ (209 and 19 ohm at slow_cold, 218 and 51 ohm at slow_hot, 62 and 8.4 ohm at fast_hot), and a
   clamp time constant of 4.1 to 6.3 ns. The fight now draws 4.5 mA at typ from the output PMOS through
   the clamp into VREFL, which lifts the bench's VREFL node by 0.45 V through its 100 ohm feed, and in
   the first nanosecond the clamp pulls OUT down to 1.49 V before the buffer brings it back to 2.10 V
   within about 20 ns. The model holds OUT against vrefl_v, the settled VREFL after power-down, so it
   does not carry the reference's rise, and no row reads OUT during the fight.

Integration
-----------

Power bench ran without its controller
   The first active-power run reported no VDDA current. The power command writes its own decks,
   and ngspice does not expand ``$ROOT`` in an included file, so d_cosim could not open the
   controller and the macro stayed powered down. The command now inlines the bench includes
   with the path filled in, and fails on "unable to open" and on mismatched co-simulation ports.

Gate-level controller too slow for CI
   The synthesised controller at transistor level runs at about 4 s of CPU per simulated ns,
   so a whole wake-up would take nearly an hour. The power bench runs it for 110 ns, into the
   first cycles of wake-up, where its counter toggles as well as its clock. That should read
   at or a little above the idle controller at mid-scale.

Slow corners stalled
   At slow_cold a 200 ns piece of the settle bench took 9 minutes, where the whole 1.3 us run takes
   about 1.5 minutes at typical. We take the cause to be nodes held only through off devices, which
   have almost no conductance at the slow corners. A shunt of 1 Tohm on every node (``rshunt=1e12`` in the sign-off options)
   brought the whole slow_cold settle run under 1.5 minutes. By estimate (about a thousand nodes at
   up to 3.6 V) the shunts add at most a few nanoamperes to the supply currents, which stays in the
   power-down figure. The shunt did not help the linearity bench: at both ss corners every DC point
   still falls back to gmin stepping, and each of those runs takes about 11 minutes. The cause is in the
   level shifters (next entry).

Every DC point of the ss linearity runs fell back to gmin stepping
   At VDDD 1.08 V (both ss corners) the ``dc vcode 0 255 1`` sweep of the linearity bench fell back to
   gmin stepping at all 256 points, about 670 Newton iterations a point against some 20 at typ, so
   the runs took 695 s (slow_cold) and 620 s (slow_hot). At VDDD 1.2 V the same sweep at ss, -40 C
   converges directly, so the logic supply sets it, not the process or the temperature. Every code
   flips two or more shifter latches, whose pull-downs (XN1 and XN2, 8/0.6 um) are driven from
   1.08 V against the cross-coupled PMOS. The kit's PSP Verilog-A has no ``$limit``, so Newton's
   steps across the flip are not limited, and from the previous point it cycles (3000 iterations
   were not enough). No simulator option cured it. Raising itl1 and itl2, gmin, abstol and vntol,
   rshunt from 1e12 down to 1e9, gminfactor, source stepping and noopiter all left every point on
   gmin stepping, and KLU with noopiter saved only 23 %. With XN1 and XN2 doubled (16/0.6 um, ng=4)
   every point converges directly: slow_cold takes 24 s and slow_hot 19 s, with DNL, INL and
   monotonicity unchanged to the fourth decimal, and the shifter still switches within 3.0 ns at
   the crossings. The shifters now have the doubled pull-downs. Lengthening XP1 and XP2 to 2 um also
   cured slow_cold (54 s), but the first operating point at slow_hot then failed outright, so that
   change was dropped.

Faults built side by side lost their PCells
   signoff builds each planted fault in its own copy at the same time. The kit's PCell library
   writes its preprocessed modules to fixed names under TMPDIR and removes them afterwards, so one
   KLayout run deleted a file that the other was still reading. That layout build logged the error
   but exited cleanly, the phase-margin row of the fault run passed, and the fault was not caught.
   ``make layout`` now gives every run its own TMPDIR.

C2/C1 of the sweep settled slower in the macro
   The C2/C1 sweep, which resizes a schematic copy of the buffer and drives it through the ladder
   from ideal selects, put the best settling at C2/C1 = 1.4 (43.3 ns at slow_hot against 45.3 ns at
   2). Built in the netlist and the layout, that ratio made the whole macro on the extracted core
   slower: settling up at slow_hot went from 50.3 to 53.0 ns, and the least phase margin from 66.9
   to 64.0 deg. We take the cause to be the extracted wiring on gp and pc, which counts for more
   against the smaller C1, but no run separates it. The ratio went back to 2, and doc/c2c1.rst keeps
   both results.

Flow bench failed under make check
   Run by hand, the flow bench placed and routed the controller, but inside ``make check`` the stock
   flow stopped at floorplan with no rule for 2_1_floorplan.sdc. ``make check`` runs the two
   configurations with -j, and MAKEFLAGS handed its job server down through signoff to the stock
   flow's make, whose stages are not safe in parallel. flow/run.py now drops MAKEFLAGS, MFLAGS and
   MAKELEVEL before it calls the flow.

Settling over the string
------------------------

The figures in this section are from the settle bench on the extracted core.

Mid-string steps outside the rows
   The settle rows read only the full-scale steps, whose codes 0 and 255 sit on tap 0 with about
   3.9 kohm behind it. Taps 7 and 8 see about 32 kohm of fine string and 14 kohm of switch, so
   steps onto them settle slower. The bench now steps from code 0 to 136 and from 255 to 120 after
   the full-scale steps, with rows of their own. With the tap closing a cycle after a segment
   change (below) they take 56.9 and 56.6 ns at typ and 69.1 and 69.6 ns at slow_hot, against
   54.6 and 49.9 ns for full scale at slow_hot.

First mid-string set missed the wrong-way excursion
   The first set of segment changes stepped 16 LSB between taps 7 and 8 of segments 7, 8 and 9.
   With the tap still closing on the same falling edge as the new end switches, it read at most
   1.28 LSB at typ, no more than the full-scale steps. The tap bus's own move along the step hid the
   kick. One-LSB steps across the same boundaries, with the tap next to the bus that stays, read
   4.06 LSB (128 to 127), 4.00 LSB (144 to 143) and 4.20 LSB (112 to 111) down, and 2.09 to 2.38 LSB
   up, at typ. The bench now takes one-LSB steps, and the post script accepts a step of at least half
   its code difference in its codes' direction in place of the fixed 10 LSB it asked for before.

Wrong way on one-LSB segment changes
   On a change to the next segment the moving end bus carries some 0.5 pF from its old coarse node
   to its new one. That charge pulls the new node and the shared node beside it, and the bus that
   stays on the shared node takes the kick into the fine string. The tap closed on the same falling
   edge as the new end switches, so the buffer followed the kick. The tap now stays open until the
   next rising edge, 5 ns after the end switches close. A target register keeps the decoded tap,
   the falling-edge copy takes it at once and the rising-edge enable a cycle after the
   segment-changing edge, and the toggle flops are gone. The 16 target flops take the synthesised
   controller from 441 to 539 cells. The one-LSB steps now read 0.42 LSB (144
   to 143) and 0.78 LSB (127 to 128) at typ. What is left on steps up (1.37 LSB from 0 to 136 at
   typ, the bench's worst) comes from the tap switch's own charge when it opens at the registering
   edge, which the delay does not touch. Every step up pays the 5 ns in settling, for example 36.6
   against 32.5 ns for full scale up at typ.

Tap closed a whole cycle after the end switches
   A variant that closed the tap on the falling edge a cycle later, 15 ns after the new end
   switches, was weighed against the 5 ns close at slow_hot. It settled 5 ns later on full scale
   (59.6 against 54.6 ns up) and 2.2 ns later onto the middle taps (71.9 against 69.6 ns from 255 to
   120), and its worst wrong-way excursion was 1.09 against 0.99 LSB, since the tap switch's own
   charge sets the worst case either way. Only 144 to 143 gained (0.01 against 0.36 LSB). At typ
   the same variant took 41.5 against 36.6 ns for full scale up and read 1.48 against 1.37 LSB. The
   5 ns close was kept.

Mid-string set too slow for CI
   The first cut of the bench added ten segment changes after the full-scale steps, each held 70 to
   160 ns, and took 367 s of CPU at typ against 123 s before. Each step costs the simulator about as
   much as 170 ns of quiet hold. The set was cut to seven steps, one for each bus in each direction
   plus the steps to and from the rails, and the full-scale holds from 400 to 200 ns, which leaves
   their settled window well after 55 ns of settling. The bench now takes 248 s of CPU at typ and
   256 s at slow_hot.

Power-down and wake
-------------------

These figures come from a core-alone transient with the controller's order driven by 0.3 ns
sources (schematic core, tap at VREFL through 3.9 kohm, 2 pF load), except where a bench is named.

OUT pushed up at every power-down
   When BUF_EN fell, xswgn pulled gn down in about 1 ns, but the 2/0.5 um xswgp needed about 4 ns to
   lift gp against C1 and the output PMOS's gate. The PMOS drove OUT alone against the 2/0.6 um clamp
   (about 5 kohm), and OUT rose 33.6 LSB above VREFL at typ. Widening xswgp to 8 um made it worse
   (44.6 LSB), because gp then rises within 1.5 ns and C1 couples the step straight into OUT. The fix
   keeps xswgp at 2 um and makes the clamp strong enough to take what C1 couples in (next entries).

OUT pulled down at every wake-up
   At BUF_EN high, xmpab pours current into gn, whose node is about ten times smaller than gp's, so
   the output NMOS came on before the PMOS and pulled OUT down to 189 LSB below VREFL at typ. Three
   attempts:

   1. gn's switch released on a separate, delayed control (0 to 20 ns, ideal sources). Only a window
      of about 1 ns met 4 LSB with a 40 um clamp: shorter lets the NMOS pull OUT down (26.5 LSB at
      3 ns), longer lets the PMOS push it up through the held class AB pair (11.5 LSB at 8 ns).
   2. The same delay made from one bias unit discharging xswgn's gate. It did not follow the
      buffer across corners: 7.7 LSB at slow_hot but 20.9 LSB at fast_hot with the same unit.
   3. gn's switch released by the output PMOS itself. A 4/0.5 um PMOS on gp (xmdet) against an
      eighth of a bias unit raises pon once the output PMOS conducts, and only then may gn_hold fall.
      This follows the buffer at every corner: 3.1 (typ), 3.2 (slow_hot), 2.7 LSB (fast_hot) above
      VREFL with a 40 um clamp. It went in.

Clamp too weak for what remains
   With the order fixed, gp still falls about 0.9 V in 2 ns at wake-up and rises as much at
   power-down, and C1 carries up to about 300 uA into OUT each time. The 40 um clamp left 7.9 LSB
   at slow_hot. At 120/0.6 um (26 to 50 ohm over the corners) the largest distance is 2.8 LSB at
   slow_hot.

Floating pseudo-cascode and diode nodes
   pc and dio had no defined level in power-down (pc 3.24 V and dio 2.85 V at typ after a
   power-down, other levels after a VDDA ramp), so the first wake-up could kick OUT through C2. Both
   are now held at VDDA by 1/0.5 um PMOS switches while BIAS_EN is low.

Benches started with the clamp open
   At the operating point the controller's outputs are still low, so the whole-macro benches began
   with the clamp open and OUT at 0.37 V (pdown bench, typ). The harness now brings VDDD up over the
   first 3 ns: the operating point sees VDDD absent, the VDDD detector holds the clamp closed, and
   OUT starts at VREFL.

Latch-up ties after the clamp grew
   The wider output row made the core 119 um wide, and KLayout flagged active area more than 20 um
   from a tie (LU.a, LU.b). Tie bars now go between rows wherever the rings alone are too far.

NMOS held too long on the drawn core
   On the extracted core the first sense (4/0.5 um against 1.25 uA) charged the pon and gn_hold
   tracks slowly, gp fell to 1.97 V before gn was released, and the PMOS drove about 1 mA through the
   clamp into VREFL: 9.07 LSB in the wake and pdown benches at typ. The sense now runs at 5 uA
   (16/0.5 um against half a bias unit, same threshold) and gn_hold's pull-down at 4 um.

OUT held by a detector that let go during the VDDA ramp
   In the supply bench at typ VDDA drew about 3 mA while it ramped with VDDD absent, and at the end
   of the ramp OUT stood 164 mV (44.7 LSB) above the VREFL pin. The VDDD detector was the cause (supply
   bench, typ, schematic). As VDDA rises, the channel of the 0.3/200 um load inverts and takes about
   half of its charge from the sense node, which fell to -0.45 V. hold dropped at VDDA 0.6 V, the
   level shifters settled with their outputs high, and the buffer came on against the clamp. A
   0.3 pF cap_cmim from sense to VDDA now lifts sense to about 0.75 VDDA over the ramp at tt, ss
   cold and ff hot, and hold stays high throughout. Both are capacitive, so the ratio holds for any
   ramp rate. VDDA now draws about 28 uA while it ramps (about 8.5 pF at 3.3 V/us) and 0.04 uA once
   settled with VDDD absent, no switch closes, and OUT stays at or below VREFL (typ, extracted).

Short spikes at switch and clamp edges
   With the order fixed, spikes under 2 ns remained in the wake and pdown benches (typ, extracted
   core, 120/0.6 um clamp). The first comes when code 0's end switches first close after reset and
   draw the fine string's end bus up from VREFL: the VREFL pin falls about 50 mV in 0.15 ns and OUT
   follows through the clamp about 70 ps late (4.95 LSB). The second comes as the clamp closes. Its
   gate rose in 0.4 ns, and its channel charge together with 17 fF of wire coupling from the CLAMP
   track, which ran beside VREFL, pushed the VREFL pin up 55 mV (5.59 LSB). Three attempts, all
   on the extracted core:

   1. A 1/2 um pass gate (NMOS on VDDA, PMOS on VSS) between the shifter and the clamp's gate,
      120 um clamp. The closing spike fell to 4.40 LSB at typ, but the wire coupling remained, and
      the gate was still low when the buffer turned off one cycle later.
   2. Clamp at 200 um, CLAMP track removed from VREFL, pass gate at 2/1 um and at 1/1 um. The end
      switch spike fell to 3.25 LSB (lag scales with the clamp's resistance), and the closing spike
      to 4.58 LSB with 2/1 um and 3.46 LSB with 1/1 um, because a slower top of the gate edge moves
      the channel charge slowly enough for OUT to follow.
   3. The drawn design: a 192/0.6 um clamp (32 fingers of 6 um) behind 1/1 um pass devices, and the
      track order CLAMP, clamp gate, gn_hold, pon, VREFL, OUT. The gate passes half of VDDA 1.5 to
      2 ns after the shifter and 90 % of it after 11 to 15 ns. Results are in the table below.

   ===========  ==========  ==========  ==========  ==========
   bench        typ         slow_cold   slow_hot    fast_hot
   ===========  ==========  ==========  ==========  ==========
   wake         3.35        4.48        3.64        2.64
   pdown        3.35        4.48        4.24        2.64
   supply       2.61        3.48        3.63        2.22
   function     3.35        4.48        4.24        2.64
   ===========  ==========  ==========  ==========  ==========

   Figures are LSB, extracted core (not met where above 4). At slow_cold the end switch spike
   still exceeds 4 LSB in the wake, pdown and function benches alike (VREFL falls 60 mV at 56 ns in
   the wake bench and OUT lags by 17 mV), because VDDA is 3.0 V there and the clamp is weakest. At
   slow_hot the pdown and function benches miss at the buffer's turn-off (598 ns in the pdown
   bench), where the pass gate, slowest at ss 85 C, has not yet brought the clamp's gate to VDDA. A variant of the pdown
   deck with gp, gn and gn_hold saved shows the other half of it: gn falls 1 ns after BUF_EN, while gp
   has only risen from 2.10 to 2.26 V, so the PMOS pushes OUT up for that time. In the function bench at typ the clamp's
   peak current during power-down fell from 0.57 to 0.28 mA, while the VREFL excursion stays at
   112.5 mV. Its source has not been traced.

   The next step is a decoupling capacitor on VREFL inside the core. It would supply the end bus's
   charge locally, so that less of it flows through the clamp, and it would lower the VREFL
   excursion at power-down for the second channel too. A stronger pass PMOS would then fix slow_hot.

Output PMOS left driving at a reset
   RST_N low while the buffer drives code 0 turns off the bias and the buffer and closes the clamp on
   one edge. gn falls within 1 ns, but the 2/0.5 um switch takes several nanoseconds to lift gp, so the
   output PMOS drives OUT alone against a clamp whose gate is still rising behind its pass devices:
   OUT 59.3 LSB above the VREFL pin at typ, 5.5 mA from VDDA for a few nanoseconds (a variant of the
   pdown deck with RST_N low at 450 ns, extracted core). The same path sets the slow_hot miss of the
   power-down benches, because gn_hold rises with BUF_EN low before gp is up. One attempt: gn_hold's
   pull-up in series with a PMOS gated by pon, and a 0.5/10 um NMOS on BUF_EN_B pulling pon down
   without the bias. It brought the reset case to 35.5 LSB at typ but the pdown bench at slow_hot
   from 4.24 to 4.79 LSB (extracted core), so it was not kept. With the bias gone gn floats, and the
   NMOS still turns off before gp is up. The case is listed as open.

Second channel
--------------

Unless a note names another run, the figures here are from the two-channel benches on the extracted
core at the corner named, with the controller in d_cosim.

Quiet tap closed before the coarse nodes recovered
   The first two-channel controller closed the quiet channel's tap on the second rising edge after
   the other channel's coarse change, 15 ns after the new end switches. The crosstalk bench showed
   that the mid-string coarse nodes need 17.6 to 21.7 ns over the four corners to come back within
   0.25 LSB after a full-scale step, so the hold was one cycle short. The tap now closes on the
   third rising edge (QuietHoldCycles = 3).

Shared segment follows the moving buffer
   When one channel lands on the quiet channel's segment (255 to 136 and 0 to 136 with the quiet
   channel at 128), the moving channel's end buses drag C8 and C9 by about 40 LSB, and the shared
   segment then follows the moving buffer's input current until that buffer has settled. The coarse
   nodes are within 0.25 LSB only 39 to 53 ns after the switch edge, and with the two-cycle hold the
   quiet output moved 2.8 to 3.7 LSB (crosstalk bench, four corners). A hold long enough for that
   recovery would delay a channel's own settling by the same time whenever the host writes both
   channels back to back, and the mid-string steps would then miss 100 ns. With the three-cycle hold
   the coarse nodes are close enough by the time the tap closes, and the quiet channel's largest
   excursion over every step is 1.05 to 1.36 LSB (crosstalk bench, four corners).

Model table taken with channel B open
   The model bench first took its ladder levels with every switch of channel B open, but a
   channel that is off holds code zero's switches closed, so the coarse string carried a second
   fine string that the table did not see. The block runs now hold channel B at code zero.

Model read mid-string steps slowly
   The tap lag that the model bench derives is the Elmore delay of the string and tap bus, but the
   tail of a step follows the dominant pole, about 8/pi^2 of it. The model's step from 0 to 136
   read 14.0 % slow at typ and 15.7 % at fast_hot (schematic core). The whole lag, the buffer's
   input capacitance included, is now scaled by 8/pi^2.

Icarus crashes in the logic bench
   vvp of Icarus 13 crashed on queue arguments of tasks and on initialised automatic variables that
   call functions. The two-channel logic bench avoids both constructs.

XSPICE devices cut the truncation tolerance
   ngspice sets trtol to 1 whenever the circuit holds an XSPICE device, which the controller in
   d_cosim is. Every deck with the controller sets xtrtol=7, the default, and uses KLU. The first
   250 ns of the reset deck took 81 s instead of 131 s at typ, and the settle figures moved by at
   most 0.005 LSB and 0.04 ns.

Whole-macro operating point with the first repaired core
   The first repair of the core (weak and strong clamp sections, soft start and stop, a PMOS-off
   sense for gn_hold) left the whole macro's operating point, taken with VDDA up and VDDD absent,
   on a knife edge. Newton, gmin and source stepping ended in NaN at typ, on the schematic and the
   extracted core alike, while the core alone converged. The gn_hold, bias and pon loop has two
   paths that are both off in that state. The testbench now brings every supply, reference and
   bias source up from zero over the first 10 ns and VDDD after them, so the operating point is
   the unpowered macro. That repaired core was not kept (see the next note).

First core repair released the strong clamp too early
   The strong clamp section of the first repair opened as soon as gn_hold released the output
   NMOS. The soft start had pulled gp down to 2.3 V by then while gn was still near 0.7 V, so the
   output PMOS pushed OUT to 1.44 V, 58 LSB above VREFL, before the loop took over (wake bench, typ,
   schematic core). The same wake-up lowered VREFL by 54 mV (a one-channel run of that core at typ).
   The macro keeps the landed core with its current cut to about 310 uA. Its clamp still meets
   the running buffer in the agree cycles, so crosstalk_wake and reset_rise stay open.

Second core repair
------------------

These figures come from the modes bench (bench/blocks/core_modes.sp): one schematic core behind its
three level shifters and the VDDD detector, supplies ramped from zero as in the whole-macro
testbench, VREFL fed through 100 ohm with the 8 kohm string, the tap at VREFL plus the code
through 3.9 kohm. The second repair kept the weak and strong clamp sections of the first and
added a balance loop on the output stage. None of it was kept (design review, "Second repair on
one channel").

First stage cut at once at power-down
   With the tail switched off on BUF_EN's fall, gp and pc stepped as the first stage's currents
   left, and OUT moved 19 mV while only the weak section held it (typ). The tail gate now decays through
   a 0.5/10 um device over about 20 ns.

Output NMOS on ahead of the PMOS when the floating pair starts
   The floating pair sets gn from gp. Released while the soft start still held gp above its
   working level, it put gn at 0.89 V against 0.83 V and the NMOS drew about 170 uA more than the
   PMOS through the closed strong section, a 17 mV dip on VREFL (typ). A balance loop that makes gn
   carry the PMOS's current now runs from BUF_EN until the buffer runs.

Balance comparator oscillated
   The first balance loop compared a PMOS and an NMOS replica at a high-impedance node and steered
   a bias unit into gn. It settled into a 10 ns limit cycle with gn between 0.4 and
   0.97 V. A sixth of the output PMOS now feeds a sixth of the output NMOS as a diode on gn, a
   linear mirror with no loop of its own.

Replica drain dumped its charge into gn
   The mirror's PMOS was switched at its drain, which sat at VDDA while open. Closing the switch
   pulsed gn by 0.13 V and OUT left VREFL by 32 mV (fast_hot). The replica's gate is switched
   instead.

Pseudo-cascode node left low after the VDDA ramp
   The bias stays on until gn_hold rises, so pc and dio were not held while gp crawled up behind
   its weak pull-up. pc stood at 1.3 V when the first wake-up began and snapped up through C2,
   lifting OUT 200 mV. gn_hold now also rises once gn is below about 0.5 V, and the pc and dio
   holds are 2 um.

Weak section's gate driven from the shifter
   The weak section's gate edge pushed VREFL up and down by 10 mV at CLAMP's edges. Its gate now
   moves through 0.5/8 um devices.

Strong section released at once
   The strong section's channel charge left in 2 to 4 ns when it opened, 10 mV of VREFL dip (typ).
   Its gate now discharges through two bias units, over about 20 ns.

Running buffer's operating point not found
   run, the signal that starts the floating pair and opens the strong section, was first pulled
   down whenever pon fell. The loop bench's operating point then failed at every corner but
   fast_hot. run now holds once set, and the loop bench reads 76.2 deg at slow_hot and 72.7 deg at
   fast_hot, but Newton, gmin and source stepping still end in NaN at typ and slow_cold. With the
   replica devices left out, the solver settled instead on a second state of the running buffer:
   OUT at VDDA, both output devices off, and the first stage holding gp up against the 50 uA soft
   start, so pon and run never rose. A run that follows BUF_EN after a fixed delay, which cannot
   sit in that state, did not bring the operating point back either and was not kept. Nodesets on about twenty inner nets found the
   point once, the same set failed after a small edit, and no smaller set held. Open, so the
   phase_margin row cannot be read on this core.

Time reversal in the controller's co-simulation
   With run pulled down by pon, the pdown bench stopped at 445 ns and the crosstalk bench at 485 ns
   with "time reversal in Icarus Shim VPI", both at the BIAS_EN fall of a power-down (typ,
   schematic core, after 178 s and 998 s). With run held once set, the pdown bench ran through, but
   the crosstalk bench stopped the same way at 1065 ns, channel A's BIAS_EN fall. The cause was not
   traced.

Balance loop released as the floating pair started
   With the balance loop ending at run, the floating pair and its 20 uA sources started on the same
   edge, gn dipped from 0.77 to 0.47 V for a nanosecond, and VREFL rose 11 mV and then fell 8.5 mV
   (typ). The balance loop now holds gn until the strong gate has fallen below VDDA less a PMOS
   threshold, which brought VREFL's wake-up movement to 5.2 and 7.1 mV (typ).

Balance loop released with the strong section nearly open
   The strong gate's sense first tripped near 2.1 V, where the strong section is almost off, and
   the loop's release then moved OUT 17 mV (typ) and 19 mV (slow_hot) under the weak section alone.
   The sense is now a 4/0.5 um PMOS against a 0.3/20 um NMOS, and the replica's gate is lifted
   through a 0.5/2 um device so that its current fades after the diode has let go. OUT then stays
   within 15.2 mV (3.9 LSB) at slow_hot.

Balance loop closed too fast at power-down
   At BUF_EN's fall the replica's gate swept from VDDA to gp in under half a nanosecond, before the
   diode had taken gn, and gn rose 0.13 V. OUT left VREFL by 22 mV (5.7 LSB) at fast_hot, with only
   the weak section holding it. A 1/1 um gate switch closes the loop over a few nanoseconds and
   brought it to 15.3 mV (3.9 LSB). A slower switch (0.5/4 um) let the output stage drift at a reset
   and OUT rose 12 LSB above its code.
