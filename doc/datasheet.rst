vdac datasheet
==============

vdac is an 8-bit voltage DAC macro on IHP SG13G2 with two buffered outputs from 1.2 to 2.2 V, one for a
varactor line and one for a gain-control line. One coarse resistor string is shared by both channels,
and each channel has its own fine string, its own class-AB buffer with pseudo-cascode compensation,
which drives up to 2 pF, and its own power-down. A controller on sg13g2_stdcell holds both code
registers, sequences each channel's wake-up and power-down on its own EN and raises its READY.

The figures here come from one whole run of ``signoff run signoff/vdac.toml``, unless a line names
another run. In that run the core (buffer, bias, clamp and power-down switches) is simulated from its
extracted layout, and the ladder, level shifters, VDDD detector and the kit buffers that carry the
controls from the controller are simulated from their schematics. signoff labels these rows
"schematic" because not every cell of the macro is drawn.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and the common ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - controller and level-shifter inputs
   * - VREFH, VREFL
     - input
     - 2.2 V, 1.2 V
     - ends of the coarse string, 125 uA of string current
   * - IBIASA, IBIASB
     - input
     - 10 uA into each pin
     - bias reference of channel A and of channel B, each opened in its channel's power-down
   * - OUTA, OUTB
     - output
     - 1.2 to 2.2 V
     - buffered outputs of channels A and B, up to 2 pF each
   * - CLK
     - input
     - VDDD
     - 100 MHz controller clock
   * - RST_N
     - input
     - VDDD
     - asynchronous reset of both channels, active low, released synchronously to CLK
   * - ENA, ENB
     - input
     - VDDD
     - power-up request of channel A and of channel B, synchronous to CLK
   * - LOAD, ADDR[1:0], CODE[7:0]
     - input
     - VDDD
     - CODE is written to the register that ADDR selects on a rising CLK edge with LOAD high
   * - READYA, READYB
     - output
     - VDDD
     - high once the channel's output follows its code register after wake-up

.. list-table:: Registers
   :header-rows: 1

   * - ADDR
     - Register
     - Reset value
   * - 0
     - code of channel A, CODE[7:0]
     - 0
   * - 1
     - code of channel B, CODE[7:0]
     - 0
   * - 2, 3
     - reserved for the gain trim of channels A and B; a write changes nothing
     - 0

Operation
---------

The output is VREFL + (code + 1/2) LSB, with 1 LSB = (VREFH - VREFL)/256, about 3.9 mV. Code 0 sits half
an LSB above the clamp level. Once READY is high, a LOAD applies its code on the same rising edge. The old
switches open on that edge and the new ones close on the following falling edge, so the output starts to
move about 7 ns after the registering edge and settles within the times below. When the segment
changes, the tap closes at the next rising edge instead, half a cycle after the new end switches, and
the output starts to move about 12 ns after the registering edge. The host can update at 10 MS/s.

The two channels share the coarse string, so a change of segment on one channel moves the coarse
nodes under the other. Every tap switch of both channels opens when either channel changes segment,
and the other channel's tap closes again on the third rising edge after that change, 25 ns after the
new end switches, when the coarse nodes have recovered from a full-scale step. The quiet channel's
buffer holds its level on the tap bus meanwhile. The hold also reaches a channel that is itself
settling: when the other channel changes segment within about eight cycles after a channel's own
write, that channel's tap stays open, or opens again, for up to three cycles. A step onto the middle
of the string (0 to 136) then took up to 108.8 ns at slow_hot and 105.5 ns at typ instead of 80.0
and 65.9 ns (variant settle decks, extracted core), and full-scale steps are slowed the same way. A
channel that has already settled when the other channel's change reopens its tap moves by about an
LSB for the three cycles of the hold, as the crosstalk table shows. The other channel's power-down
likewise lifts VREFL by 19 to 27 mV and can push a channel that is settling into the lowest segment
out of its band for a few nanoseconds (107.2 ns at slow_hot for 255 to 8). A step made while the
other channel wakes up, from its cycle 8 until its stored code is applied, fails 100 ns the same way.
These are open design faults.

Wake-up and power-down follow fixed cycle counts of CLK. Cycles count from the rising edge that sees EN
change.

.. list-table:: Wake-up, EN seen high at cycle 0
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - BIAS_EN high, code zero selected, clamp closed
   * - 8
     - BUF_EN high, the buffer drives code zero against the clamp
   * - 18
     - CLAMP low
   * - 19
     - the stored code is applied
   * - 34
     - READY high

A LOAD before cycle 19 only stores its code. A LOAD from cycle 19 until READY applies its code and
restarts the 15-cycle count, so READY always rises 15 cycles after the last applied code. Without such a
LOAD, READY rises 345 ns after the EN edge at every corner.

.. list-table:: Power-down, EN seen low at cycle m
   :header-rows: 1

   * - Cycle
     - Action
   * - m
     - READY low, code zero applied
   * - m + 8
     - CLAMP high, once the step down has settled
   * - m + 11
     - BUF_EN low, once the clamp's gate is fully up
   * - m + 12
     - BIAS_EN low, the IBIAS pin opened

Each channel runs these sequences on its own EN, with its own READY, whatever the other channel does.

.. image:: wake.png
   :width: 90%

While the clamp is closed, OUT stays near VREFL through wake-up and power-down. The pseudo-cascode
and diode nodes are held at VDDA while the bias is off, so bias-on no longer kicks OUT through C2. At
wake-up the output NMOS is held off until a sense device on gp shows that the output PMOS conducts, so
the buffer starts without pulling OUT down. The clamp is a 192/0.6 um NMOS (16 to 31 ohm) whose gate is
driven through small pass devices, which soften its edges, and at power-down BUF_EN falls three cycles
after CLAMP, once that gate is fully up. What remains are short spikes: the VREFL pin dips when code
zero's end switches first close after reset and OUT follows it a little late, and bias-on and the
buffer's turn-on move OUT by a few LSB. The largest distance of OUT from the VREFL pin while the clamp
is closed, over both channels, is given below (extracted core, one whole run). The testbench brings
the supplies up from zero in its first 10 ns and releases RST_N at 20 ns, so the figures count from
30 ns, the first falling edge at which code zero's switches can close. The wake-up figure exceeds the 4 LSB target at
slow_hot, and that row is listed as open.

.. list-table:: OUT from VREFL while the clamp is closed, LSB
   :header-rows: 1

   * - Bench
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - wake (first wake-up after reset)
     - 3.20
     - 3.28
     - 4.02
     - 1.77
   * - pdown (power-down from code 255)
     - 3.20
     - 3.28
     - 3.87
     - 2.48
   * - function (power-down and a second wake-up)
     - 3.20
     - 3.28
     - 3.87
     - 2.48
   * - supply (wake-up right after VDDA ramps up)
     - 2.72
     - 3.04
     - 3.76
     - 2.23

While VDDA rises the clamp has too little gate drive to hold OUT. OUT first trails the rising VREFL
from below, then overshoots it briefly near a VDDA of 1.2 V as the output PMOS comes up, and from a
VDDA of 1.15 to 1.57 V on it stays within 4 LSB of VREFL. The supply bench reads this with VDDA and
both references rising together over 1 us and VDDD absent (extracted core, both channels alike):

.. list-table:: OUT against VREFL while VDDA rises over 1 us
   :header-rows: 1

   * - Corner
     - Largest rise above VREFL, mV
     - Largest fall below VREFL, mV
     - VDDA from which OUT holds within 4 LSB, V
   * - typ
     - 203
     - 181
     - 1.31
   * - slow_cold
     - 247
     - 260
     - 1.57
   * - slow_hot
     - 210
     - 190
     - 1.43
   * - fast_hot
     - 205
     - 117
     - 1.15

With the 10 ns ramps of the other benches' testbench, gp lags VDDA and OUT instead runs 0.45 to
0.62 V above VREFL until the ramp ends, so VDDA should rise over a microsecond or more.

While the buffer meets the closed clamp (wake-up cycles 8 to 18), its half LSB and its offset drive a
few hundred microamps through the clamp into VREFL. With the testbench's 100 ohm feed the VREFL pin
moves by tens of millivolts for about 100 ns, and a channel that holds a code moves with it (see
the crosstalk section below), so a circuit that shares VREFL sees that step unless the reference is
decoupled at the macro.

The host must not rely on OUT before READY. An asynchronous reset, or VDDD lost while the buffer
drives, still turns the output NMOS off before the PMOS: with RST_N pulled low at codes 255 and 128,
OUT rose 52 to 65 LSB above its level for a few nanoseconds, and VREFL by 121 to
199 mV with both channels driving (reset bench, four corners). That row is listed as open.

The stored code is kept through power-down. EN falling during wake-up enters power-down from wherever
wake-up stands, and EN rising during power-down starts wake-up at cycle 0 once power-down is complete.
RST_N low closes the clamp, turns off the buffer and the bias, and opens every ladder switch at once.
After RST_N is released, code zero's switches close on the first falling CLK edge, and the stored code
is 0.

Supply order
   Either supply may come first. A VDDD detector on VDDA (an hv NMOS gated by VDDD against a long PMOS
   load, then two inverters) holds every level shifter in its safe state while VDDD is below its
   threshold: every ladder switch open, bias and buffer off, clamp on. The threshold is 0.50 V (fast_hot)
   to 0.70 V (ss, -40 C, VDDA 3.6 V) from a DC run of the detector alone. The ladder and the core's
   shifters each have their own detector, and each draws 0.09 to 0.21 uA from VDDA while VDDD is
   present and nothing while it is absent. RST_N must be low until VDDD is up, so that the controller
   takes over from the held state with every switch open.

Supply rating
   Every device that sees full VDDA is drawn at the lengths at which the kit rates 3.3 V (L of at least
   0.6 um for NMOS and 0.5 um for PMOS). VDDA may reach 3.6 V, which is 0.3 V above that rating.

Reference currents
   Each change of segment moves the charge of an end bus between the references. On a full-scale
   step up VREFH delivers 0.88 to 0.99 pC more than its string current, and on the step down VREFL
   takes back 0.99 to 1.00 pC. With 100 ohm in each reference line the VREFH current peaks at 0.68
   to 1.02 mA (settle bench, four corners), and VREFL moves by 70 to 108 mV when both channels step
   to code 0 together at the start of power-down (function bench, four corners). The references must
   be decoupled at the macro if another circuit shares them.


Wrong-way excursion
   On a change of segment the tap switch opens with the old end switches and stays open until the
   rising edge after the new ones close, so the buffer holds the old level while the end buses
   switch and settle. A tap whose index stays (codes 0 and 255 both use tap 0) opens as well. The
   delay matters most on one-LSB steps between mid-string segments (127 to 128, 144 to 143), where
   the moving bus drags the shared coarse node and nothing of the step itself hides it. What is left
   is mostly the tap switch's own charge when it opens, at most 1.70 LSB against the step's
   direction over the full-scale steps and seven mid-string segment changes of either channel
   (settle bench, fast_hot, 0 to 255).

Crosstalk between the channels
   The crosstalk bench runs both channels in one transient. Each channel in turn holds code 128 while
   the other steps through codes such as 0, 255, 136, 127, 144, 129 and 128, which covers full-scale steps, steps
   onto and off the quiet channel's segment and a tap change inside it. Then each channel wakes up
   and powers down while the other holds code 8, in the lowest segment, where a movement of VREFL
   passes almost whole. Each step is read from the host's change until the step has settled, and
   the settled level is the mean of the last 20 ns.

   .. list-table:: Crosstalk between the channels, LSB unless stated, crosstalk bench
      :header-rows: 1

      * - Case
        - typ
        - slow_cold
        - slow_hot
        - fast_hot
        - Limit
      * - Quiet channel at code 128, other channel stepping: largest excursion
        - 1.05
        - 1.36
        - 1.32
        - 1.28
        - 2
      * - Quiet channel at code 128: change of its settled level
        - 0.063
        - 0.064
        - 0.064
        - 0.062
        - 0.25
      * - Quiet channel at code 8, other channel waking up: largest excursion
        - 8.73
        - 8.90
        - 5.92
        - 8.34
        - 2
      * - Quiet channel at code 8, other channel powering down: largest excursion
        - 1.39
        - 1.24
        - 1.15
        - 1.83
        - 2
      * - Coarse nodes back within 0.25 LSB after a full-scale step, ns
        - 18.5
        - 20.6
        - 22.0
        - 16.7
        -
      * - Coarse nodes back within 0.25 LSB after any segment change, ns
        - 44.1
        - 50.1
        - 52.7
        - 39.0
        -

   A segment that both channels select carries both fine strings and sits about 0.06 LSB lower,
   which the settled figure shows. The model bench predicts 0.062 LSB for it (a second fine
   string takes 0.0039 of a segment). The wake-up figure misses its 2 LSB row at every corner:
   while the waking buffer meets the closed clamp (its cycles 8 to 18) it drives a few hundred
   microamps into VREFL, and a channel in the lowest segment follows VREFL. Power-down moves it by
   at most 1.83 LSB, since BUF_EN falls only once the clamp's gate is fully up.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Resolution
     -
     -
     - 8
     -
     - bit
   * - DNL
     - 256 codes, both channels, four corners
     -
     - 0.169
     - 0.207
     - LSB
   * - DNL, mismatch
     - 256 codes, both channels, 12 samples at typ
     - 0.168
     -
     - 0.178
     - LSB
   * - INL, endpoint
     - 256 codes, both channels, four corners
     -
     - 0.162
     - 0.186
     - LSB
   * - INL, endpoint, mismatch
     - 256 codes, both channels, 12 samples at typ
     - 0.178
     -
     - 0.298
     - LSB
   * - Settled error from the endpoint line
     - function bench, ten codes a channel, four corners
     -
     - 0.104
     - 0.129
     - LSB
   * - Full-scale settling to 0.5 LSB, up
     - 2 pF, from the registering CLK edge, other channel at code 128
     -
     - 44.9
     - 50.8
     - ns
   * - Full-scale settling to 0.5 LSB, down
     - 2 pF, from the registering CLK edge, other channel at code 128
     -
     - 49.8
     - 58.0
     - ns
   * - Settling to 0.5 LSB, code 0 to 136
     - 2 pF, from the registering CLK edge, other channel at code 128
     -
     - 65.9
     - 79.8
     - ns
   * - Settling to 0.5 LSB, code 255 to 120
     - 2 pF, from the registering CLK edge, other channel at code 128
     -
     - 66.0
     - 80.5
     - ns
   * - Wrong-way excursion
     - full-scale steps and seven mid-string segment changes
     -
     - 1.45
     - 1.70
     - LSB
   * - Buffer phase margin
     - 2 pF, driven by the ladder at six codes
     - 66.0
     - 68.6
     -
     - deg
   * - Buffer unity-gain frequency
     - at the code of least phase margin
     - 33.5
     - 44.6
     - 47.8
     - MHz
   * - Slew rate, up and down
     - 1 V step through the ladder, 2 pF
     - 47.9, 37.7
     - 53.8, 43.0
     -
     - V/us
   * - Buffer offset
     - mean and 3 sigma bounds of 30 samples, typ
     - -8.6
     - -2.7
     - 3.3
     - mV
   * - Wake-up, EN to settled output with READY
     - stored code 128, both channels
     -
     - 345
     - 345
     - ns
   * - Power-down current, VDDA and both IBIAS
     - full sequence, clock running
     -
     - 0.34
     - 0.41
     - uA
   * - VDDA and IBIAS current with VDDD absent
     - supply bench, controls at reset
     -
     - 0.047
     - 0.501
     - uA
   * - Active power, both channels at mid-scale
     - typ: string 0.12, analog 2.12, controller 0.16
     -
     - 2.39
     -
     - mW
   * - Active power, channel A alone at mid-scale
     - typ, channel B powered down
     -
     - 1.34
     -
     - mW
   * - Buffer quiescent current, a channel
     - from a transient, step bench
     - 279
     - 312
     - 337
     - uA
   * - Output noise, rms
     - code 128, 1 kHz to 100 MHz, estimate from .noise
     - 208
     - 245
     - 289
     - uV
   * - Output noise density
     - code 128, at 1 kHz, 100 kHz and 1 MHz, typ, estimate from .noise
     -
     - 246, 28.7, 19.2
     -
     - nV/rtHz
   * - SNDR (model)
     - 1.006 MHz sine of codes at 0.99 of full scale, 10 MS/s, sampled at the end of each update
     - 49.64
     - 49.67
     -
     - dB

The typical column is the typ corner, and min and max are over the four corners. The slew rate and
quiescent current come from the step bench (``bench/blocks/core_step.sp``) and the unity-gain frequency
from the loop bench, both benches of the same run. Steps onto the middle of the fine string settle
slowest, since taps 7 and 8 see about 32 kohm of string and 14 kohm of switch. The worst, 80.5 ns from
255 to 120 at slow_hot, is the slowest step of the macro and leaves 19.5 ns of the 100 ns budget, so
the host should time its updates from it rather than from the full-scale figure.

The noise figures are estimates from an ngspice .noise run of the core driven by the ladder at code
128 with the codes held (noise bench), since ngspice has no periodic noise analysis. The same run
checks that an rppd unit makes 4kTR of thermal noise (ratio 1.000 at every corner). Flicker noise of
the input pair sets the density at low frequency, and 0.29 mV rms at most (slow_hot) is 0.07 LSB. The SNDR comes
from the real-number model below, against 49.8 dB for an ideal 8-bit DAC at this amplitude.

.. image:: settle.png
   :width: 90%

.. image:: linearity.png
   :width: 90%

.. image:: loop.png
   :width: 90%

The loop plot shows, at each corner, the code of least phase margin from the loop bench, with the loop
opened between OUT and FB and the ladder driving the input.

Real-number model
-----------------

model/vdac_model.sv is a real-number model of the ladder, level shifters, buffer and clamp for records
that are too long for transistors. The enables select a code, whose target is that code's DC level
from the ladder plus the buffer offset. Every enable edge reaches the model after the level shifter's
delay, and the tap bus then moves to the target with that code's own time constant. That is the
string's own constant at the code, from AC runs of the ladder alone, plus the source resistance that
the ladder's DC run gives at the tap bus times the buffer's input capacitance. The slowest tap at typ has 5.56 ns of string and 42.9 kohm into 97 fF, 7.67 ns in all once the whole
lag is scaled by 8/pi^2 to the dominant pole of the distributed string. The buffer slews at SR while its error is beyond SR/(2 pi GBW), then settles with one pole at
the loop's crossover GBW, and OUT follows through a second pole at GBW tan(PM). GBW and PM are
interpolated in the target between their values at codes 0 and 255. While no tap is selected the tap
bus holds. While CLAMP is high the clamp's on-resistance pulls OUT to VREFL, against the buffer's
resistance while the buffer runs, so OUT sits where the two divide the span and goes to VREFL at the
clamp's time constant once the buffer is off. A two-pole loop with the same crossover and margin settled 14 to 36 % early, because
the compensation zero below crossover leaves the closed loop close to a single pole (doc/failures.rst).

The model bench takes every parameter from block runs at the corner in hand and writes them to the
model's parameter file. The whole run gave:

.. list-table:: Model parameters, model bench
   :header-rows: 1

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - GBW at code 0, code 255, MHz
     - 45.5, 44.4
     - 43.9, 41.8
     - 34.9, 33.8
     - 47.1, 47.9
   * - PM at code 0, code 255, deg
     - 69.7, 68.6
     - 70.4, 69.7
     - 73.1, 72.1
     - 67.7, 65.8
   * - SR up, down, V/us
     - 53.7, 43.0
     - 48.2, 37.8
     - 47.8, 38.9
     - 60.2, 49.7
   * - slowest tap lag, its string part, ns
     - 7.67, 5.56
     - 9.27, 6.49
     - 10.00, 6.77
     - 6.97, 4.81
   * - largest tap source resistance, kohm
     - 42.9
     - 53.8
     - 57.7
     - 36.4
   * - buffer input capacitance, fF
     - 96.7
     - 91.9
     - 96.6
     - 104.3
   * - level shifter delay, ns
     - 2.03
     - 2.06
     - 2.96
     - 2.00
   * - buffer offset, mV
     - -2.27
     - -1.05
     - -0.87
     - -3.38
   * - clamp time constant with 2 pF, ns
     - 4.9
     - 4.9
     - 6.6
     - 4.4
   * - clamp, buffer against it, ohm
     - 50.2, 40.0
     - 130.8, 46.0
     - 129.9, 88.4
     - 34.0, 23.5
   * - second fine string on a shared segment, fraction of a segment
     - 0.0039
     - 0.0039
     - 0.0039
     - 0.0039

.. list-table:: Settling, model against transistors, model bench
   :header-rows: 1

   * - Corner
     - Model up, down, mid-string, ns
     - Transistors up, down, mid-string, ns
     - Full-scale difference, %
     - Mid-string difference, %
   * - typ
     - 45.0, 48.0, 61.0
     - 44.9, 49.8, 63.7
     - 3.59
     - 4.30
   * - slow_cold
     - 47.9, 51.3, 67.0
     - 45.5, 52.8, 72.2
     - 5.15
     - 7.18
   * - slow_hot
     - 53.7, 55.8, 73.8
     - 50.8, 58.0, 77.7
     - 5.62
     - 4.95
   * - fast_hot
     - 42.2, 45.0, 56.9
     - 43.9, 45.2, 56.7
     - 3.87
     - 0.47

The transistor figures are the whole macro with the controller in d_cosim, as in the settle bench, on
the extracted core. The model leaves out the buffer input's push on the tap bus during slewing, which at
the slow corners gives the transistors an overshoot of 0.6 to 0.7 LSB on the step up.

.. image:: spectrum.png
   :width: 90%

Controller
----------

vdac_ctrl is synthesised and routed through the kit's stock OpenROAD flow on sg13g2_stdcell. After
synthesis it has 1173 cells with 20108 um2 of cell area, 53 % of it in its 217 flip-flops, and four
kit clock gates (sg13g2_lgcp_1). Each channel's 82 enable flops run on two gated clocks, one for the
rising-edge enables and one for their falling-edge copies. These flops change only when a code is
applied, on the cycle after a tap opens and on the first falling edge after reset, and the gates
cut the controller's power from 0.54 to 0.16 mW (power bench, typ). Placement, the clock tree and
timing repair take it to 22765 um2 (40 % utilisation). At 100 MHz with a 5 % derate the routed
design has 0.244 ns of setup slack at the slow Liberty (1.08 V, 125 C) and 0.098 ns of hold slack at
the fast Liberty (1.32 V, -40 C), each timed with one Liberty loaded, and no routing or antenna
violation (flow bench). The outputs are constrained to settle within 2 ns of either clock edge,
which leaves the level shifters 3 ns of the 5 ns break-before-make gap.

The logic bench runs the RTL around the real-number model of both channels in Icarus, with the model
at the plan's slow-corner budget (30 V/us, 40 MHz, 55 deg, 5 ns of shifter). A reference of both
channels' wake-up and power-down tables sets the expected outputs on every half cycle. It checks all
four addresses (writes to 2 and 3 change nothing), each channel's wake-up, power-down, aborted
wake-up and EN rising during power-down while the other channel converts, loads at 10 MS/s and back
to back, reset in every state, break-before-make and one-hot enables on every edge, the taps of both
channels open from every coarse change of either channel, the quiet channel's tap closed until the
third rising edge after the other's change, no enable edge while Off, and READY only with OUT within
0.5 LSB of the applied code. None of its 88,559 checks fails, and the reset test finds no unknown
output of either channel after RST_N first falls. On the step to the next segment (127 to 128, for
example) the end switch on the node that both segments share stays closed alone for half a cycle,
which the bench allows, since it keeps that end bus from floating.

The host should write each channel at most once every few cycles. Loads to one channel every one
to three cycles keep the other channel's tap open through repeated holds, and in the logic bench
READY then rose while that channel's OUT was still 3.5 LSB away. At one load a channel every 10
cycles (10 MS/s on both) READY was right in every case.

Layout
------

The core (buffer, bias, clamp and power-down switches) is drawn by a KLayout script from the kit's PCells.
``make layout`` writes it to ``build/layout/vdac_core.gds``, and ``layout/render.py`` made the picture
below from that file. Every net runs on a Metal3 track in a channel at the left. The devices stand in
rows, each with its source and drain straps on Metal2 above and its gate straps below, and each strap
drops onto its net's track. The NMOS rows sit in a substrate ring tied to VSS, which is the only
substrate tie. From the bottom they hold the tail, the input pair's quad (each device in quarters, ABBA
over BAAB, a dummy finger at each end), the bias mirrors and the output and class-AB devices. The PMOS
rows sit in one NWell with its own ring: the split mirror (diode and output sides interleaved), the output
device with its source and power-down switch, and the class-AB stacks. C2 stands level with the mirror
row, so its bottom plate drops straight onto the pc strap, and C1 sits below it on a gp strap. Their top
plates are joined on TopMetal1 and reach the OUT track on Metal4.

Every port is a pin label on its track. The probed nets tail, dio, gp, gn and nbias are labelled on
their tracks, and pc on its strap, so benches read them on the extracted core.

.. image:: vdac_core.png
   :width: 60%

.. list-table:: Core layout, ``signoff run signoff/vdac_core.toml``
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 133.6 x 140.1 um, 18,710 um2, one a channel
   * - DRC, kit KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS, Magic and netgen
     - 53 devices and 12 ports match
   * - Wiring capacitance, capacitance only
     - 983.2 fF

The extracted core replaces the buffer, bias and clamp schematics in every bench of the macro, and its
schematic no longer carries estimated wire loads. Both channels' cores are the same extracted cell.

The core's own configuration runs the extracted core alone with 2 pF, its loop opened between OUT and FB
and its input fed through rppd units equal to 7.5 Rf in parallel with 8.5 Rf (31.9 kohm at typ), the
source impedance of fine taps 7 and 8 without the tap switch. Over inputs at codes 0, 128 and 255 it
reads:

.. list-table:: Extracted core alone, loop bench of ``signoff/vdac_core.toml``
   :header-rows: 1

   * - Corner
     - Phase margin, deg
     - Unity-gain frequency, MHz
     - Tail margin at code 0, mV
   * - typ
     - 72.5
     - 41.6
     - 156
   * - slow_cold
     - 73.1
     - 40.0
     - 114
   * - slow_hot
     - 74.5
     - 32.9
     - 111
   * - fast_hot
     - 70.5
     - 43.2
     - 200

The macro's loop bench drives the core through the whole ladder, tap switch included, and its least
margin falls at a code with a lower tap impedance.
