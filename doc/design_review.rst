Design review
=============

Two reviews of the plan worked concrete cases by hand from the specification and the plan alone,
the first before any design work and the second during the first cut. A third review read the
first cut itself, with short runs of its own, and then the revised plan, and a fourth read the drawn
core, the model and the controller's flow. Each finding below is one of
those failing cases. The table keeps the case, its severity, what the design does about it, and the
test or run that covers it. A run named here is a bench of ``signoff/vdac.toml`` unless it says
otherwise. Where the covering part is not built yet, it stands in ``signoff/pending`` under the key
given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A single-pole model reads full-scale settling 22 to 28 % fast at 55 to 60 degrees of phase
       margin, and leaves out the half cycle, the level shifter and the string lag.
     - high
     - The model adds the level shifter's delay and the string lag from block runs of the model
       bench. A second-order loop from GBW and phase margin, as first planned, still read settling
       14 to 36 % early (doc/failures.rst, "Two-pole model settled early"), so the model slews,
       then settles with one pole at the measured crossover and a second at GBW tan(PM).
     - Row ``model_settle`` at every corner (bench ``model``, against the whole macro on the
       extracted core).
   * - 2
     - With SR = 2 pi GBW (Itail/gm1) r, a pair near its tail limit at slow_cold slews at 13 to
       20 V/us, so full-scale settling reaches 90 to 118 ns.
     - high
     - Buffer targets are derived from the 100 ns row (slow: GBW at least 40 MHz, SR at least
       30 V/us). The pair runs at about 0.16 V overdrive with a 120 uA tail, which gives 44 to
       78 V/us without a slew boost.
     - Rows ``settle_up`` and ``settle_down`` at every corner. Bench ``loop`` prints ``gbw_mhz``
       and ``tail_margin_mv``. Bench ``step`` (``bench/blocks/core_step.sp``) holds SR up and down
       to at least 30 V/us at every corner (own rows ``slew_up`` and ``slew_down``). The C2/C1
       sweep over seven ratios at the four corners runs outside CI (``make c2c1``,
       doc/c2c1.rst).
   * - 3
     - A split mirror device with its drain-side part in triode leaves no low-impedance node, so
       C2 acts as plain Miller compensation.
     - high
     - Source-side device in triode, drain-side in saturation, C2 on the node between them, and
       the diode side split alike.
     - Bench ``loop`` prints ``split_vds_mv`` and ``split_vdsat_mv`` at each input case (Vds is
       about a third of Vdsat at every corner). Row ``phase_margin``.
   * - 4
     - A LOAD of 255 at cycle 25 of wake-up with 128 stored is stored but never applied, and READY
       rises with OUT 127 LSB away.
     - high
     - From cycle 19 every LOAD applies its code and restarts the 15-cycle count.
     - Bench ``function`` loads code 200 at cycle 25 of its second wake and judges the settled
       level. Row ``logic_bench`` (bench ``logic``) wakes with LOADs at cycles 5, 19, 25 and 33
       and checks that READY rises only with OUT of the model within 0.5 LSB of the applied code.
   * - 5
     - Power-down from code 255 closes the clamp on a driven 2.19 V output. Reset at code 255
       opens C16 and closes C0 together and shorts the references.
     - medium
     - Power-down applies code zero, waits 8 cycles, then clamp, buffer off and bias off. Reset
       clears the falling-edge copy, so every switch opens and code zero closes on the first
       falling edge after release.
     - Bench ``function`` powers down from code 240 and prints ``clamp_peak_ma`` and
       ``vrefl_excursion_mv``. Bench ``ctrl`` checks the sequence (``controller_sequence``),
       break-before-make (``controller_break_before_make``) and that code zero closes on the
       first falling edge after reset (``reset_close_ns``). Row ``logic_bench`` resets in every
       state and checks every enable after it, and row ``logic_reset`` (the reset test) finds no
       unknown output after reset.
   * - 6
     - Power-down pulled the IBIAS diode to VSS, so a 10 uA source hung from VDDA gave 10.36 uA at
       fast_hot.
     - medium
     - A series switch opens the IBIAS pin in power-down. The testbench feeds IBIAS from a kit
       PMOS mirror with real compliance and counts what it delivers.
     - Row ``pdown_current`` (``ivdda_ua`` includes ``ibias_pin_ua``).
   * - 7
     - A shifter sized at slow_cold slows to about 11 ns at ss, -40 C, VDDA 3.6 V, VDDD 1.08 V, so
       C16 and C0 share EA on a 255 to 0 step.
     - medium
     - Shifters sized at that crossing. Both outputs come from the node that the input-side NMOS
       pulls down, so opening follows the fast edge.
     - Bench ``settle`` prints ``overlap_ns`` and ``vrefh_peak_ma``. ``bench/blocks/shifter.sp``
       was run once at the crossing (1.30 ns up, 1.48 ns down). ``make crossings``, outside CI,
       runs it at four crossings (doc/crossings.rst); no crossing row is kept in signoff.
   * - 8
     - Minimum-length shifter and driver devices see 3.6 V, beyond the rating that holds for L of
       0.6 um (NMOS) and 0.5 um (PMOS) at 3.3 V.
     - medium
     - Every device that sees full VDDA is at those lengths or longer. Minimum length stays in
       the transmission gates and in the shifter's input inverter, which sits on VDDD.
     - ``tests/test_device_lengths.py`` over every file in ``ip/``.
   * - 9
     - Smaller figures: 10 ns edge to switch at slow, 0.45 mW of controller power, 6.6 mV offset
       for a 20 um2 pair, an SNDR record with exactly 10 samples a period, about 150 core-minutes
       for a whole CI run.
     - low
     - Budgets corrected, pair at 40 um2, a prime number of sine cycles, CI time printed.
     - Row ``active_power``. Stretch row ``offset``. Stretch row ``sndr`` (bench ``model``).
       ``.ci/run`` prints its run time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The loop bench drove the core from an ideal source. In the macro a mid-string tap drives
       the buffer through about 16 kohm of fine string and a 2 kohm tap switch, and the feedback
       moves the tail node, which couples through Cgs into that weakly held input (about 12
       degrees at 40 MHz by hand).
     - high
     - The loop bench drives the core from the transistor ladder at codes 0, 8, 128, 136, 240
       and 248 (fine codes 0 and 8 near 1.2, 1.7 and 2.2 V) and reports the least margin. The
       pair, C1 and C2 were sized against that figure. On the schematic the mid-string codes
       lower GBW and raise the margin slightly, so the least margin falls at fine code 0.
     - Row ``phase_margin`` (``case_pm_deg`` lists every code).

Third review
------------

This review read the first cut's netlists and the waveforms of a whole sign-off run, and made short
runs of its own. The figures in the last column come from ``signoff run signoff/vdac.toml`` on the
macro with the extracted core, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Settle bench at typ, 255 to 0: OUT first rose 170 mV (45 LSB). The opening end switches
       kicked the floating end buses (EA to 2.40 V) during the 5 ns gap, and the closed tap 0
       passed the kick to the buffer. The closing switches then dumped the bus into VREFL
       (0.39 V at typ, 0.47 V at fast_hot).
     - high
     - The tap switch opens on every edge that changes the segment and closes with the new end
       switches. The fine unit went to 8 kohm, so the end switches shrank to 27/27 um (equal
       widths, so the overlap charges cancel) with 10 kohm rppd gate resistors, and the tap switch
       to 0.5/0.5 um.
     - Own row ``settle_glitch`` (at most 4 LSB): 0.84 to 1.68 LSB over the four corners. The settle
       bench prints the charge drawn from VREFH and VREFL per full-scale step.
   * - 2
     - With VDDD at 0 every level shifter settled with its output high: all end switches closed,
       3.6 mA from VREFH, 0.39 mA from VDDA, the whole IBIAS, the buffer against the clamp.
     - high
     - A VDDD detector (1/1 um hv NMOS against a 0.3/200 um PMOS, then two VDDA inverters) in the
       ladder and in vdac_analog drives hold devices in all 36 shifters: switches open, bias and
       buffer off, clamp on. It trips at 0.50 to 0.70 V of VDDD (DC runs of the detector alone).
     - Bench ``supply``, own rows ``supply_current`` (0.036 to 0.091 uA) and ``supply_switches`` (none
       closed) at every corner. With the hold devices taken out the same bench read 17 switches
       closed and 431 uA at typ. Row ``pdown_current`` with the detectors in it: 0.29 to 0.42 uA.
   * - 3
     - The inverting input was wired to OUT inside vdac_core, so the loop of a drawn core could not
       be opened at its ports.
     - medium
     - vdac_core has a port FB, tied to OUT in vdac_analog. Both loop benches open the loop between
       OUT and FB on vdac_core itself.
     - Row ``phase_margin`` of ``signoff/vdac.toml`` (ladder at six codes, 66.9 to 72.9 deg) and of
       ``signoff/vdac_core.toml`` (the core alone through the fine string's worst tap impedance,
       extracted, 72.6 to 76.0 deg).
   * - 4
     - The two ss linearity runs took 12 to 14 minutes each, every DC point falling back to gmin
       stepping, and were the critical path of CI.
     - medium
     - At VDDD 1.08 V the shifter latches did not flip in Newton's iterations. No simulator option
       cured it. The shifter pull-downs were doubled (16/0.6 um), and every point converges directly,
       with DNL and INL unchanged to the fourth decimal.
     - Linearity at slow_cold and slow_hot took 84 s and 36 s in the whole run. ``.ci/run`` runs
       both configurations side by side and prints each one's time.
   * - 5
     - With the tap opening on every applied code, the Off state (code zero applied every cycle)
       would toggle tap 0 at 100 MHz, about 186 uA from VDDA at fast_hot.
     - high
     - Off holds code zero without applying it again, and the tap's toggle flop flips only when the
       coarse enables change.
     - Own row ``controller_off_edges`` (no switch-enable edge over about 330 ns of Off with a LOAD
       inside), 0 at every corner. Row ``pdown_current``.
   * - 6
     - A registered one-hot enable ANDed with its falling-edge copy never opens a tap whose index
       stays (255 and 0 both use tap 0), and a plain apply flag misses back-to-back loads.
     - medium
     - A segment-changing edge clears the rising-edge tap enables and keeps the new tap in a target
       register, which the falling-edge copy takes at once and the rising-edge enables at the next
       rising edge (sel_f = tap_rise & tap_fall).
     - Own row ``controller_tap_open`` (tap enable low from every segment-changing edge to the next
       rising edge, over seven such edges with a back-to-back 255 then 0), 0 at every corner.
   * - 7
     - Once the core is extracted, @device reads into it raise an ngspice error, and under a layout
       fault only labelled nets can be probed.
     - medium
     - tail, dio, pc, gp, gn and nbias are nets of the core's own level, labelled in the layout. The
       loop benches take the tail margin and the split device's Vds and Vdsat from node voltages
       against kit replica devices biased from those nets.
     - Bench ``loop`` in both configurations prints ``tail_margin_mv``, ``split_vds_mv`` and
       ``split_vdsat_mv`` on the extracted core.
   * - 8
     - With the tap held, the closing switches still kicked EA to 2.46 V and the tap closed on the
       same edge, leaving 2.9 LSB at typ.
     - low
     - The tap closes at the rising edge after a segment change, 5 ns after the new end switches.
       One-LSB segment changes in mid-string, which went 4.0 to 4.2 LSB the wrong way at typ with the
       tap closing on the end switches' edge, read 0.42 to 0.78 LSB at typ.
     - Own row ``settle_glitch`` over the full-scale steps and seven mid-string segment changes:
       0.99 to 1.75 LSB over the four corners.

Fourth review
-------------

The fourth review read the drawn and extracted core, the real-number model and the controller's flow
as they had landed, with short variant benches at one corner each. The runs named below are on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At every power-down gn fell in 2 ns while the 2 um switch lifted gp in 6 ns, so the output
       PMOS alone pushed OUT 32 to 43 LSB above VREFL with the clamp closed. At wake-up the NMOS came
       on first and pulled OUT down to 0.75 to 0.94 V.
     - high
     - At wake-up gn stays held low until a 16/0.5 um sense device on gp (node pon) shows that the
       output PMOS conducts, and only then is gn's pull-down released (gn_hold). The clamp grew from
       2/0.6 um to 192/0.6 um (16 to 31 ohm) and is driven through 1/1 um pass devices, which slow
       its gate edge, and the CLAMP track no longer runs beside VREFL. At power-down gn_hold still
       rises with BUF_EN low, a nanosecond or two before gp is up, so the clamp takes the PMOS's
       last push there.
     - Own rows ``clamp_hold`` (function), ``clamp_hold_wake``, ``clamp_hold_pdown`` and
       ``clamp_hold_supply``: 2.22 to 4.48 LSB over the four benches and corners. The first three
       miss at slow_cold (4.48 LSB) and slow_hot (4.24 LSB) and stand in ``signoff/pending`` with
       three recorded attempts (doc/failures.rst, "Short spikes at switch and clamp edges").
   * - 2
     - pc and dio floated in power-down, so pc followed OUT through C2 and snapped back at bias-on,
       which kicked OUT at the first wake-up after VDDA came up. The benches started with the clamp
       open and OUT undefined.
     - high
     - pc and dio are held at VDDA by 1/0.5 um PMOS switches while BIAS_EN is low. The testbench
       harness brings VDDD up over the first 3 ns, so at the operating point the VDDD detector holds
       the clamp closed and the buffer off, and OUT starts at VREFL.
     - Own rows ``clamp_hold_wake`` and ``clamp_hold`` (function bench, second wake after a
       power-down), and ``clamp_hold_supply`` (supply bench, wake-up right after the VDDA ramp).
   * - 3
     - Steps to the fine string's middle taps settled in up to 68.8 ns at slow_hot, against 49.7 ns
       for the full-scale step that the rows read, and the model's single lag read them 25 to 40 %
       early.
     - medium
     - The settle bench steps from each rail to taps 7 and 8 (0 to 136, 255 to 120). The model's lag at
       each code is the string's own time constant at the tap bus (a ladder run at 28 codes,
       interpolated over tap position) plus the code's source resistance times the buffer's input
       capacitance.
     - Own rows ``settle_mid_up`` and ``settle_mid_down``: 49.7 to 69.6 ns over the four corners.
       Own row ``model_mid_settle`` (bench ``model``, step 0 to 136): 7.2 to 14.5 %, the model late
       by 5 to 8 ns, with ``model_settle`` at 3.4 to 11.8 %.
   * - 4
     - The wrong-way row read only full-scale steps. One-LSB segment changes in mid-string (128 to
       127, 144 to 143, 112 to 111) went 4.0 to 4.2 LSB the wrong way at typ.
     - medium
     - The tap closes at the rising edge after a segment change, 5 ns after the new end switches,
       so the kick of the closing switches has passed when the buffer sees the new tap. The settle
       bench's set covers steps into and out of the middle segments in both directions, one-LSB
       boundary crossings included.
     - Own row ``settle_glitch``, now the worst over the full-scale steps and seven mid-string
       segment changes: 0.99 to 1.75 LSB over the four corners.
   * - 5
     - INP ran beside FB over the core's full height (16.9 fF extracted between them), and the split
       mirror stood as 3a, 4a, 3b, 4b with no dummies.
     - medium
     - A VSS track runs between the INP and FB tracks, and the dummies' VSS gate strap between their
       gate straps in the pair rows. Each mirror device is split in halves in the order dummy, 3a
       4a 4b 3b 3b 4b 4a 3a, dummy, with the dummies tied to VDDA.
     - ``signoff extract signoff/vdac_core.toml vdac_core``: INP to FB 16.92 fF before, 0.55 fF
       after. Stretch row ``offset`` on the redrawn core: -7.69 to 4.66 mV (3 sigma bounds of 30
       samples, typ), against -7.73 to 5.34 mV before. Row ``phase_margin`` of
       ``signoff/vdac_core.toml``: 72.8 to 76.7 deg.
   * - 6
     - With FLOW_HOME unset, make failed with "make: /Makefile: No such file or directory".
     - low
     - ``make synth`` and ``make flow`` stop first with a message that names FLOW_HOME and the flow
       folder that holds its Makefile.
     - ``tests/test_makefile.py`` runs both rules without FLOW_HOME, and with a folder that has no
       Makefile, and reads the message.

Review of the fourth-review repairs
-----------------------------------

Once the repairs were integrated, one reviewer with the specification, the plan and the change
worked the mode changes, supplies and extraction by hand and ran short variants of the pdown bench
on the extracted core at one corner each. The last row comes from reading the wake waveforms of the
whole run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - RST_N low while the buffer drives code 0 drops BIAS_EN and BUF_EN and raises CLAMP on one
       edge. gn falls within 1 ns while gp rises slowly, so the output PMOS drives OUT alone: 59.3
       LSB above the VREFL pin at typ, 5.5 mA from VDDA for a few nanoseconds. VDDD lost while the
       buffer drives takes the same path once the detector trips (2.3 to 4.6 us after VDDD falls).
     - high
     - Open. One attempt (gn_hold's pull-up gated by pon, and pon pulled down by a long NMOS on
       BUF_EN_B) brought it to 35.5 LSB at typ but made the pdown bench at slow_hot worse (4.79 LSB),
       so it was not kept (doc/failures.rst, "Output PMOS left driving at a reset"). The datasheet
       states the case.
     - A variant of the pdown deck with RST_N low at 450 ns (typ). No row reads it. Listed in
       ``signoff/pending`` under ``reset_while_driving``.
   * - 2
     - At normal power-down gn_hold rises with BUF_EN low, so the output NMOS turns off about 1 ns
       before gp is up. This, as well as the clamp's slow gate, sets the slow_hot miss of the
       power-down benches (4.24 LSB).
     - medium
     - The buffer's comment and the failure note now say so. It shares its fix with row 1.
     - Rows ``clamp_hold`` and ``clamp_hold_pdown`` (pending).
   * - 3
     - While the buffer meets the closed clamp (wake-up cycles 8 to 18), the buffer's half LSB and
       offset drive a few hundred microamps through the 192 um clamp into VREFL, which lifts the
       VREFL pin to 1.25 to 1.27 V through the bench's 100 ohm feed for about 100 ns.
     - medium
     - Open. OUT follows the pin, so the clamp rows read 3.4 LSB at typ, but a circuit sharing VREFL
       sees the step. The datasheet's wake-up section states it.
     - Wake bench, ``v(vrefl)`` of the whole run at the four corners.
   * - 4
     - pon floats after a power-down or a reset (3.43 V after a reset at typ), since its only
       pull-down is biased from nbias. Bias-on discharges it about 20 ns before the buffer starts.
     - low
     - Left as it is. The second wake-up after a reset read 2.61 LSB at typ.
     - A variant of the pdown deck with a wake-up after the reset (typ).

The reviewer found the controller's sequences sound: EN falling in wake cycles 8 to 18 and on the
cycle the clamp is released, LOAD during wake-up and power-down, a segment-changing LOAD followed at
once by EN low, back-to-back loads, and power-down from code 255. The couplings that extraction adds
between the new nets (pon to VREFL 23.1 fF, gn_hold to pon 32.4 fF, CLAMP to the clamp gate 28.4 fF)
move VREFL by about 1 mV, estimated by hand.

Fifth review
------------

The fifth review read the repaired single-channel macro through its mode changes, with VREFL, VREFH
and the coarse midpoint C8 (where a quiet second channel at mid-scale sits) probed, and found what
a second channel on the shared string would meet. Each finding is listed below with what the
two-channel macro does about it and the row or run that reads it. The figures in the last column
come from the whole run named in the datasheet (extracted core, both channels) unless the entry
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At wake-up the buffer meets the closed 192 um clamp for about 100 ns, and its half LSB and
       offset drive 0.2 to 0.45 mA through the clamp into VREFL, which rises 40 to 59 mV through the
       100 ohm feed. A quiet channel at mid-scale moves 4 to 7 LSB.
     - high
     - Open. A repair that split the clamp into a weak section for the agree cycles and a strong
       one for the buffer's own turn-on and turn-off, with a soft start and stop of the output stage,
       brought VREFL's movement at wake-up to 5.0 to 10.3 mV on one channel, but it released the
       strong section before the loop had taken over and lost the clamp hold at power-down. It was
       not kept (doc/failures.rst, "First core repair released the strong clamp too early", and
       "Repairs on one channel" below).
     - Own row ``crosstalk_wake`` (5.92 to 8.90 LSB), in ``signoff/pending``.
   * - 2
     - Two drawn cores on one IBIAS pin put two reference diodes on it and halve both channels' bias:
       the tail falls from 112.6 to 57.3 uA and slew at slow_hot to 23 V/us.
     - high
     - Fixed. Each core keeps its bias on its own pin (IBIASA, IBIASB) under its own BIAS_EN, and the
       testbench feeds each pin from its own kit PMOS mirror.
     - Rows ``slew_up``, ``slew_down`` (37.7 V/us at worst, slow_cold), ``settle_up``, ``settle_down`` and the mid-string
       rows with both channels awake (full scale at most 58.0 ns, mid-string at most 80.5 ns, slow_hot), and the power bench's IBIAS readings (10.04 uA into
       each pin at typ).
   * - 3
     - At power-down BUF_EN fell one cycle after CLAMP, with the clamp's gate only 75 to 79 % up, and
       gp's swing drove about 0.9 pC through C1 and the clamp into VREFL (5.6 to 7.8 LSB on VREFL).
     - medium
     - Fixed in the controller. BUF_EN now falls at m + 11, three cycles after CLAMP, once the gate is
       fully up, and BIAS_EN at m + 12.
     - Own row ``crosstalk_pdown`` (1.15 to 1.83 LSB) and row ``clamp_hold_pdown`` (2.48 to 3.87 LSB).
   * - 4
     - RST_N low at code 255 lifts OUT about 60 LSB above its code and VREFL by 130 mV, because gn
       falls before gp. One RST_N for both channels doubles the charge into VREFL.
     - medium
     - Open. The repair of row 1 held the output NMOS until a PMOS-off sense (pon) and kept the bias
       on until then, which brought the rise to 1.5 to 3.6 LSB on one channel. It was not kept, with
       the rest of that repair.
     - Own row ``reset_rise`` (52.0 to 64.9 LSB), in ``signoff/pending``.
   * - 5
     - A quiet channel's tap closing 5 ns after the other channel's new end switches passes about a
       LSB of the coarse nodes' recovery to its output.
     - low
     - Fixed in the controller. The quiet channel's tap closes on the third rising edge after the
       other channel's coarse change (25 ns after its new end switches), which covers the 16.7 to
       22.0 ns that the coarse nodes need after a full-scale step. Steps onto the quiet channel's
       own segment take 39 to 53 ns to recover fully, but by the third edge they are close enough
       (doc/failures.rst, "Shared segment follows the moving buffer").
     - Row ``crosstalk_peak`` (1.05 to 1.36 LSB), row ``crosstalk_settled`` (0.062 to 0.064 LSB),
       the logic bench's tap-hold checks and the planted fault ``quiet_tap_early.patch``.
   * - 6
     - A whole CI run of the single-channel macro took 1169 s and 144 core-minutes, and two channels
       nearly double the whole-macro benches' nodes.
     - medium
     - Partly fixed. Codes are held only as long as settling needs, every deck with the controller
       uses KLU and the default truncation tolerance, and the power bench reads a short window. The
       two-channel macro still simulates at about 2.5 ns a second, a third of the single-channel
       rate. The trapezoidal rule and KLU in the runs that lacked it took a fifth to a half off the
       longest runs in trials, but not off the whole run, which took 2657 s ("Run time with two
       channels" below).
     - ``.ci/run``'s printed wall time (2637 s on a clean clone, about 305 CPU-minutes), each bench's
       sim_s, ``signoff/pending`` under ``ci_run_time``.

Repairs on one channel
----------------------

Before the second channel was judged, a repair of the core was built and read on channel A alone,
with channel B asleep, through a wake-up, a power-down and resets at codes 255 and 128. The clamp
was split into a weak section (1/1 um, about 5 kohm) that holds OUT while buffer and clamp agree
and a strong section (192/0.6 um) closed only while the buffer does not run. The output stage started
and stopped through current-limited paths, gn_hold waited for a sense that the output PMOS was off,
and the bias stayed on until then. The tail went to ten units and the output stacks to 1/14 of the
output devices, about 310 uA a core. The core passed its own sign-off (DRC, LVS, phase margin 64.9 to
70.1 deg extracted) and its slew rows (37.3 V/us at worst).

.. list-table:: Channel A's mode changes, one-channel bench, schematic core, VREFL in mV, OUT in LSB
   :header-rows: 1

   * - Core, corner
     - VREFL at wake-up, rise / fall
     - VREFL at power-down, rise / fall
     - OUT rise at reset, 255 / 128
     - OUT from VREFL, CLAMP high
   * - repaired, typ
     - 8.1 / 9.8
     - 5.2 / 5.4
     - 2.6 / 2.9
     - 5.9
   * - repaired, slow_cold
     - 8.0 / 9.5
     - 5.5 / 1.1
     - 1.5 / 1.9
     - 7.4
   * - repaired, slow_hot
     - 7.4 / 5.0
     - 3.9 / 3.9
     - 3.4 / 3.5
     - 7.9
   * - repaired, fast_hot
     - 8.3 / 10.3
     - 4.5 / 9.8
     - 3.2 / 3.6
     - 7.0
   * - landed core before its current cut, four corners
     - 2.7 to 7.7 / 20.4 to 28.4
     - 17.3 to 18.3 / 0.0 to 2.4
     - 60.6 to 73.9
     - 2.6 to 3.3

The repair met the reset target and most of the VREFL targets, but at power-down the tail went off
with BUF_EN while the strong section was still closing, and gp and pc moved OUT through C1 and C2
(OUT 5.9 to 7.9 LSB from VREFL, from the first power-down on). In the two-channel wake bench the first wake-up after power-up
released the strong section while the output PMOS was pushing, and OUT rose to 1.44 V, 58 LSB above
VREFL (typ, schematic core). The whole macro's operating point with VDDD absent also failed at typ.
The macro therefore keeps the landed core with only its current cut, and this repair counts as the
first attempt at rows ``crosstalk_wake`` and ``reset_rise``.

Review of the two-channel change
--------------------------------

Once the second channel was integrated, one reviewer with the specification, the plan and the change
ran short variant benches of both channels (copies of the whole-macro harness with their own host
schedules, extracted core, one corner each unless stated) against the change as it stood before its
pending list and clamp-hold window were settled.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A write to the other channel within about eight cycles of a channel's own segment change holds
       that channel's tap open too, for up to three more cycles, or reopens it part-way through the
       step. Channel A's step from 0 to 136 took 102.7 ns with B written one cycle later, 104.4 ns
       two cycles later and 108.8 ns seven cycles later, against 80.0 ns alone (slow_hot); at typ
       105.5 ns. Full-scale steps are slowed too. At 10 MS/s on both channels every write lands in
       that window.
     - high
     - Open. A trial controller in which a channel that applied a code in the last ten cycles ignores
       the other's hold brought the early cases back to 78 to 80 ns, but not the late one, and it
       slowed a one-LSB step from 21 to 69 ns. The cure is to hold the other channel only while its
       own step is large, or to shrink the coarse nodes' kick. The datasheet states the delay.
     - Variant settle decks with back-to-back and interleaved writes. No row reads them yet; listed in
       ``signoff/pending`` under ``settle_with_other_channel``.
   * - 2
     - The waking channel's agree phase still lifts VREFL by 40 to 59 mV, which moves a channel in
       the lowest segment 5.9 to 8.9 LSB.
     - high
     - Open, as the fifth review's first finding. A repair must keep the strong clamp section
       closed until the loop has taken OUT over, since the first attempt failed by releasing it
       too early.
     - Own row ``crosstalk_wake``, in ``signoff/pending``.
   * - 3
     - RST_N 10 ns into a full-scale slew up lifts OUT 68.7 to 100.6 LSB (typ, slow_hot, fast_hot),
       more than the reset bench reads at held codes (52.0 to 64.9 LSB).
     - medium
     - Open, with the reset fault below. The reset bench should also drop RST_N during a slew.
     - Own row ``reset_rise``, in ``signoff/pending``.
   * - 4
     - The pending list named rows that now pass (crosstalk_peak, crosstalk_settled) and missed two
       that fail (crosstalk_wake, reset_rise), so the whole run ended in FAIL.
     - medium
     - Fixed: the list now holds exactly the rows that fail.
     - ``signoff run signoff/vdac.toml``, SIGNOFF OPEN.
   * - 5
     - The datasheet's buffer figures and two comments of the buffer predated the current cut.
     - low
     - Fixed from the whole run.
     - Read by hand.
   * - 6
     - The testbench's 10 ns power-up, with gp lagging VDDA by about 1 V, drives OUT 0.45 to 0.62 V
       above VREFL during the ramp with the clamp closed, and at slow_hot its tail set the three
       clamp-hold figures at 20 ns (4.79 LSB). No bench reads OUT while VDDA rises.
     - medium
     - The clamp hold is now judged from 30 ns, the first falling edge at which code zero's switches
       can close (3.87 LSB at worst in the function and pdown benches, 4.02 LSB in the wake bench).
       The supply bench now also reads OUT during its 1 us VDDA ramp: OUT trails VREFL by up to
       260 mV, overshoots it by up to 247 mV near a VDDA of 1.2 V, and holds within 4 LSB from a
       VDDA of 1.15 to 1.57 V on. The datasheet gives this, and a VDDA ramp of a microsecond or more.
     - Rows ``clamp_hold``, ``clamp_hold_pdown``, ``clamp_hold_wake`` (pending); the supply bench's
       ``ramp_above_mv``, ``ramp_below_mv`` and ``ramp_held_vdda_v`` (no row).
   * - 7
     - The other channel's power-down lifts VREFL 19 to 27 mV and pushes a channel that is settling
       into the lowest segment out of its band: 255 to 8 settled in 104.5 ns at slow_cold and 107.2 ns
       at slow_hot.
     - medium
     - Open. The plan's soft stop of the output stage would cure it; until then the datasheet states
       it.
     - Variant deck only; listed in ``signoff/pending`` under ``settle_during_other_pdown``.

The reviewer found sound: the other channel's bias turning on (at most 0.22 LSB on a channel at code
8), a full-scale step during the other channel's bias-only phase (44.8 to 62.4 ns), the other
channel's clamp while a channel steps across its agree phase (within 3.7 LSB of VREFL), RST_N in
the other channel's agree phase (within 2.3 LSB), a channel arriving on or leaving the quiet
channel's segment with the three-edge hold (at most 1.39 LSB peak, 0.06 LSB settled, VDDA 3.0 V
at fast_hot included), break-before-make at ss, -40 C, VDDA 3.6 V and VDDD 1.08 V (5.25 ns of
break both ways), and extraction against the schematic on the arriving step (80.0 against 68.2 ns,
1.32 against 1.12 LSB on the quiet channel).

Second repair on one channel
----------------------------

A second repair of the core was built on the two-channel macro's core (tail of ten units, about
310 uA) and read on one channel with the modes bench. It keeps the first repair's split clamp: a
weak section of 8/0.6 um (about 500 ohm) on CLAMP and the 192 um strong section, which closes
with CLAMP and opens only once the buffer runs. What is new is the order in which the output
stage starts and stops under the strong section. From BUF_EN a soft start pulls gp down until the
output PMOS conducts, and a balance loop makes gn carry the PMOS's current: a sixth of the output
PMOS drives a sixth of the output NMOS as a diode, so the stage drives no net current into the
clamp while the first stage cannot steer it. About 20 ns after the PMOS conducts, run starts the
floating pair and opens the strong section over some 20 ns, and the balance loop lets go once the
strong gate has fallen below VDDA less a PMOS threshold. At BUF_EN's fall the strong section
closes at once, the tail decays over about 20 ns, the balance loop holds the stage level, and once
the strong gate is up a soft stop lifts gp with gn following. gn_hold rises only when BUF_EN is
low and one output device is off, and the bias stays on until then, so a reset turns the PMOS off
before the NMOS. The controller's cycles were not changed.

.. list-table:: One channel through four wake-ups, resets at codes 255 and 128 and a power-down,
   modes bench, schematic core, VREFL in mV, OUT in LSB
   :header-rows: 1

   * - Core, corner
     - VREFL at wake-up, rise / fall
     - VREFL at power-down, rise / fall
     - OUT rise at reset, 255 / 128
     - OUT from VREFL, CLAMP high
   * - second repair, typ
     - 5.4 / 7.1
     - 6.9 / 1.1
     - 0.28 / 0.37
     - 2.08
   * - second repair, slow_cold
     - 5.8 / 6.5
     - 7.4 / 1.0
     - 1.31 / 1.48
     - 3.24
   * - second repair, slow_hot
     - 5.1 / 6.3
     - 5.4 / 0.9
     - 1.21 / 2.00
     - 3.89
   * - second repair, fast_hot
     - 7.9 / 8.2
     - 6.3 / 1.2
     - 0.00 / 0.00
     - 3.93
   * - second repair, typ, 5 mV input offset each way
     - 4.6 to 7.1 / 7.1
     - 6.8 to 7.0 / 1.1 to 1.8
     - 0.28 / 0.37
     - 2.10 to 3.17
   * - landed core, typ
     - 10.9 / 25.8
     - 21.1 / 1.8
     - 62.2 / 62.4
     - 3.27
   * - landed core, slow_cold
     - 12.9 / 31.5
     - 19.8 / 0.1
     - 65.2 / 65.5
     - 3.17
   * - landed core, slow_hot
     - 7.2 / 22.2
     - 18.7 / 0.0
     - 69.1 / 69.1
     - 2.73
   * - landed core, fast_hot
     - 9.6 / 32.9
     - 21.3 / 3.5
     - 56.9 / 57.0
     - 3.57
   * - landed core, typ, 5 mV input offset each way
     - 10.8 to 14.6 / 25.5 to 43.0
     - 18.5 to 24.5 / 0.1 to 9.5
     - 62.2 / 62.4
     - 1.99 to 4.55

The aims are 7.8 mV on VREFL (2 LSB on a channel in the lowest segment) and 4 LSB for the rest.
On one channel the repair meets them at every corner but fast_hot, where VREFL rises 7.9 mV and
falls 8.2 mV at wake-up, and the clamp hold keeps only 0.1 LSB of margin at slow_hot and fast_hot.
The landed core's wake-up figures in this bench are small because the schematic core has little
offset; with 5 mV of input offset VREFL falls 43 mV, while the repair stays at 7.1 mV. The loop
bench reads 76.2 deg at slow_hot and 72.7 deg at fast_hot on the schematic, but finds no operating
point for the running buffer at typ and slow_cold, so the phase margin is unread there
(doc/failures.rst, "Second core repair").

.. list-table:: Whole-macro benches on the second repair, schematic core, typ unless named
   :header-rows: 1

   * - Bench
     - Figures
     - Run time
   * - reset
     - rise_lsb 0.176 (row reset_rise met), VREFL excursion 144.0 mV
     - 257 s
   * - pdown
     - clamp_lsb 3.54 (clamp_hold_pdown met), ivdda_ua 0.334
     - 193 s
   * - wake
     - wake_ns 345.2 (row wake met), clamp_lsb 3.54 (clamp_hold_wake met)
     - 121 s
   * - crosstalk, typ
     - wake_lsb 2.38 (crosstalk_wake missed), pdown_lsb 1.88 (crosstalk_pdown met), peak_lsb 1.16,
       settled_lsb 0.062
     - 1069 s
   * - crosstalk, fast_hot
     - wake_lsb 2.93 (missed), pdown_lsb 2.51 (missed), peak_lsb 1.74, settled_lsb 0.061
     - 1052 s
   * - crosstalk on the landed core, typ
     - wake_lsb 2.81, pdown_lsb 1.87, peak_lsb 1.16, settled_lsb 0.062
     - 998 s
   * - crosstalk on the landed core, fast_hot
     - wake_lsb 4.04, pdown_lsb 2.50, peak_lsb 1.74, settled_lsb 0.061
     - 984 s

In the crosstalk bench the quiet channel's largest excursion now follows ladder events rather
than the core's own mode change. At wake-up it falls 2.38 LSB (typ) 32 ns after the waking
channel's code is applied, as the code's switching moves VREFL by 26 mV, and at power-down it falls
1.88 LSB 33 ns after the code-zero step has lifted VREFL by 96 mV. On the schematic the landed
core gives the same power-down figures, 2.50 LSB at fast_hot included, so that miss is the
ladder's and not the repair's. Beyond this repair the rows need a quieter ladder at those two
edges.

The modes bench puts the core's VDDA current, shifters and detector included, at 324.1 uA at
code 128 (typ), against 320.8 uA for the landed core, so both channels would add about 22 uW to
the active power (an estimate; the power bench was not run). Nothing else was run on this core:
no layout or extraction, no other whole-macro bench at the other corners, and not the settle, step,
noise, offset, linearity or power benches. The repair was not kept, and it counts as the third
attempt at rows ``crosstalk_wake`` and ``reset_rise``.

Run time with two channels
--------------------------

The two-channel macro simulates at about a third of the single-channel rate, and the first whole
run took 2637 s. Most of a whole-macro transient goes into the cycles where switches move: such a
cycle costs about 260 time points, a quiet one 38, and nearly nine tenths of the time goes into
evaluating the 1800 or so PSP devices, 1152 of them in the 72 level shifters. The trials below ran
on the first 600 ns of the crosstalk deck at typ (extracted core, one ngspice thread, other jobs
on the machine), unless stated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Trial
     - Run time
     - Outcome
   * - As landed (Gear, KLU, step limit 0.5 ns)
     - 167 s
     - reference
   * - Step limit 1 ns
     - 163 s
     - not kept: the quiet cycles are cheap, the switching cycles set the time
   * - CLK from a digital source (d_source or d_osc) in place of the PWL source and its bridge
     - 139 to 143 s
     - not kept: the Icarus shim reported time reversals, where an analog step was rejected after
       the controller had already taken the clock edge
   * - Host inputs as B-sources with steps and no breakpoints
     - over 360 s
     - not kept: every jump sends the ADC bridges hunting for the crossing
   * - ``itl4=30``
     - 138 s (against 134 s on the trapezoidal rule)
     - not kept
   * - Trapezoidal rule in place of Gear
     - 134 s
     - kept in every whole-macro transient but the supply bench, whose run is set by its 1 ns step
       limit and took 202 s against 177 s. Settle, crosstalk and function figures moved by at most
       0.4 ns and 0.03 LSB (typ, slow_cold, fast_hot), and wake, power-down and reset ran at all
       four corners.
   * - ``reltol=3e-4`` on the trapezoidal rule
     - 116 s
     - not kept: OUT and VREFL moved by up to 3 mV (0.8 LSB) in the switching cycles
   * - KLU and the default truncation tolerance in the model bench's and the power bench's
       whole-macro runs, which had neither
     - model 490 to 175 s, power 504 to 176 s (typ, whole runs)
     - kept, with the same figures to 0.5 ns
   * - KLU in the linearity sweep and the model bench's ladder sweeps
     - 74 to 60 s, 145 to 96 s (typ)
     - kept; levels equal to 1e-11 V. Not in the AC loop runs, which it slowed twofold.

Signoff starts the runs in the order of the rows, the locked limits first, and the crosstalk rows
come late in that list, so the four crosstalk corners start 74th to 77th of 80 runs whatever the
order of the benches. In the first two-channel run the last two crosstalk corners started at 1568 s
and left six cores idle for the last 320 s. Only a shorter crosstalk run would cut that tail.

A whole CI run with these changes (``.ci/run`` on a clean clone) took 2657 s and 311 CPU-minutes,
against 2637 s and 305 before. With every core busy each run cost more per time point than in the
trials: settle at typ took 856 s for 15342 points, against 835 s for 18168 points on Gear in the first
run, and function and settle took 12 to 15 minutes a corner. The crosstalk corners started at 1384
to 1587 s and ran alone from about 2000 s to 2482 s. Running the crosstalk bench's mode and step
halves side by side, each with its own power-up, would end that tail about seven minutes sooner.

Review of the run-time change
-----------------------------

After the run-time change and the supply bench's ramp figures, one reviewer with the specification,
the plan and the change compared the trapezoidal rule with Gear on copies of the decks (extracted
core) and read the new figures and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The benches were listed longest first so that crosstalk would start first, but signoff
       starts runs in the order of the rows, the locked ones first, and never reads the order of
       the benches. Crosstalk's four corners are runs 74 to 77 of 80.
     - medium
     - Fixed: the benches are back in their former order, and the claim is gone from the
       configuration, the README, the pending list and the section above, which now state the order.
     - The listed order of signoff's runs for signoff/vdac.toml, read without running them.
   * - 2
     - The supply bench's ramp figure indexed past the end of the ramp when OUT was still more than
       4 LSB from VREFL at its last sample, and the post script's crash would void the bench's
       three rows.
     - low
     - Fixed: the figure is now the VDDA at the last sample outside 4 LSB, the ramp's top if OUT
       never comes within it.
     - tests/test_supply_post.py, a case with OUT 20 mV off through the whole ramp.
   * - 3
     - The datasheet said OUT trails VREFL from below through the ramp. At typ it trails by up to
       181 mV and then overshoots by 203 mV near a VDDA of 1.2 V.
     - low
     - Fixed: the bench prints the largest rise above and fall below VREFL apart, and the datasheet
       gives both at each corner.
     - Supply bench at four corners, figures ``ramp_above_mv`` and ``ramp_below_mv``.
   * - 4
     - The heading of "Run time with two channels" had no blank line before it and was folded into
       the paragraph above.
     - low
     - Fixed.
     - docutils reads the section.

The reviewer found every row figure on the trapezoidal rule within 0.5 ns and 0.03 LSB of Gear: power-down
at fast_hot (clamp_lsb 2.50 against 2.48), crosstalk at fast_hot (wake_lsb 8.371 against 8.342,
pdown_lsb 1.845 against 1.831) and the step bench at typ (slew 53.75 and 42.81 V/us against 53.78 and
42.95, settle_down 42.41 against 41.61 ns, a figure no row reads). Settle and function at slow_hot and
the step bench at ss, -40 C, VDDA 3.6 V, VDDD 1.08 V ran through on the trapezoidal rule. Not compared:
slow_hot and slow_cold for settle, crosstalk and function against Gear, wake and reset, the model and
power benches, and the other crossings.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilds,
and runs against the row named in its [[fault]] entry. A fault counts as caught when that row, met on
the product, fails on the copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Kind
     - Caught by
   * - C2's bottom plate drawn on gp instead of pc, layout alone (``c2_plate_on_gp.patch``)
     - layout
     - LVS of ``signoff/vdac_core.toml``
   * - C2 on the diode side of the split mirror, schematic and layout alike (``c2_on_diode_side.patch``)
     - circuit
     - row ``phase_margin`` of ``signoff/vdac_core.toml`` (12 deg)
   * - The input pair's tail drawn with five units instead of ten, schematic and layout alike
       (``tail_halved.patch``)
     - circuit, moves the model's figures
     - own row ``slew_down`` of ``signoff/vdac.toml``
   * - The tap enables without their falling-edge copy (``tap_without_fall_copy.patch``)
     - logic
     - row ``logic_bench`` (208 failed checks)
   * - The quiet channel's tap closing with the other channel's new end switches instead of on the
       third rising edge (``quiet_tap_early.patch``)
     - logic
     - row ``logic_bench`` (1761 failed checks)

The tail fault halves the current that slews C1 and C2, and the model bench reads it through its own
block runs. On a copy of the single-channel macro, whose tail then had twelve units, with the tail
halved to six, ``signoff sim signoff/vdac.toml model --corner slow_hot`` (extracted core) gave:

.. list-table:: Tail fault at slow_hot, model bench
   :header-rows: 1

   * - Figure
     - Product
     - Tail halved
   * - sr_up_vus, sr_down_vus (step block run)
     - 57.2, 46.5
     - 28.4, 23.8
   * - gbw_low_mhz, pm_low_deg
     - 37.9, 73.9
     - 25.3, 83.0
   * - model settle_up_ns, settle_down_ns
     - 46.1, 46.6
     - 66.5, 70.9
   * - transistor_up_ns, transistor_down_ns
     - 50.3, 46.0
     - 71.3, 77.9
   * - settle_error_pct
     - 8.3
     - 9.0

The model follows the fault within the 15 % row, so the model row itself does not catch it. The slew
rows do, at both slow corners (23.7 V/us down at slow_cold and 23.8 at slow_hot, against 30).
