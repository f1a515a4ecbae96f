# vdac

vdac is an 8-bit voltage DAC macro with two output channels for a radio transceiver on IHP SG13G2. It
sets a varactor tuning voltage and a baseband gain-control voltage between VREFL (1.2 V) and VREFH
(2.2 V), settles a full-scale step into 2 pF well inside 100 ns, and powers each channel down between
bursts on its own. The analog part runs on the kit's sg13_hv devices from a 3.0 to 3.6 V supply (VDDA),
and a SystemVerilog controller on sg13g2_stdcell runs from 1.2 V (VDDD) at 100 MHz.

Two resistor strings make each channel's levels. A coarse string of 16 rppd units, shared by both
channels, picks a segment, and each channel's floating fine string of 16 units is switched across it by
its own transmission gates. On odd segments the fine code is inverted, so one end of the fine string
stays on its shared node at each segment boundary. Each channel has a unity-gain class-AB buffer
compensated through a pseudo-cascode: C2 goes from OUT to the low-impedance node inside the split PMOS
mirror, C1 from OUT to the first-stage output, with C2/C1 = 2 (2.1 pF and 1.05 pF of cap_cmim, chosen
with the sweep and whole-macro runs of doc/c2c1.rst). Level shifters carry the 1.2 V controls to VDDA,
a VDDD detector holds them in a safe state while VDDD is absent, each core mirrors 10 uA from its own
IBIAS pin, and a clamp holds each OUT at VREFL while its channel is powered down. The clamp is one
192/0.6 um NMOS whose gate is driven through small pass devices. While a waking buffer meets it, VREFL
moves, and a channel that holds a code or is settling moves with it (see the crosstalk rows). Every tap
switch of both channels opens when either channel changes segment, and the quiet channel's tap closes a
full cycle after the new end switches, once the shared coarse nodes have recovered. The core (buffer,
bias, clamp and power-down switches) is drawn, one layout serves both channels, and every bench
simulates its extracted layout.

```
 CODE[7:0] ADDR[1:0] LOAD ENA ENB CLK RST_N                 VREFH
      |                                                       |
 +----v--------------+  A: sel_c, sel_f  +----------+  +-----+---------+
 | vdac_ctrl (SV)    |  B: sel_c, sel_f  | 72 level |->| coarse string |--17 end switches A--+ fine string A
 | code registers,   |  bias_en_a/b      | shifters |  | 16 x 500 ohm  |--17 end switches B--+ fine string B
 | two decoders,     |  buf_en_a/b      +----------+  +-----+---------+     16 taps each, tap bus A, B
 | wake-up and       |  clamp_a/b            |              |
 | power-down each   |                       |            VREFL
 +---------+---------+                       v
    READYA READYB        +------------------------------------------+
           IBIASA ------>| vdac_core A: bias, buffer, C1 and C2,    |--> OUTA (2 pF)
                         | clamp to VREFL                           |
                         +------------------------------------------+
           IBIASB ------>| vdac_core B, the same drawn cell         |--> OUTB (2 pF)
                         +------------------------------------------+
```

## Results

Every figure below comes from one whole run of `signoff run signoff/vdac.toml` and
`signoff run signoff/vdac_core.toml`, simulated in ngspice with the kit's models. The core is simulated
from its extracted layout (capacitance only), and the ladder, level shifters, VDDD detector and the kit
buffers on the controls from their schematics, with junction areas and estimated wire loads. signoff
labels the macro's rows "schematic", since not every cell is drawn. The corners are typ (tt, 3.3 V,
27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot (ss, 3.0 V, 85 C) and fast_hot (ff, 3.6 V, 85 C).
Mismatch runs use fixed seeds at typ. Rows marked (model) come from the real-number model, whose
parameters the model bench takes from block runs at the same corner.

| Row | Limit | Result | Worst case | Bench |
|---|---|---|---|---|
| Function, error from the endpoint line, both channels | at most 1 LSB | 0.085 to 0.129 LSB | slow_hot | function |
| Full-scale settling up, to 0.5 LSB, other channel at mid-scale | at most 100 ns | 43.9 to 50.8 ns | slow_hot | settle |
| Full-scale settling down, to 0.5 LSB, other channel at mid-scale | at most 100 ns | 45.4 to 58.0 ns | slow_hot | settle |
| DNL, 256 codes, both channels | at most 0.5 LSB | 0.151 to 0.207 LSB | slow_hot | linearity |
| DNL, 12 mismatch samples | at most 0.5 LSB | 0.168 to 0.178 LSB |  | linearity |
| Monotonic, corners and 12 samples | monotonic | monotonic |  | linearity |
| Endpoint INL, both channels | at most 1 LSB | 0.144 to 0.186 LSB | slow_hot | linearity |
| Phase margin, 2 pF, ladder at codes 0, 8, 128, 136, 240, 248 | at least 55 deg | 66.0 to 72.3 deg | fast_hot | loop |
| Phase margin, core alone, extracted (vdac_core.toml) | at least 55 deg | 70.5 to 74.5 deg | fast_hot | loop |
| Enable to settled mid-scale with READY, both channels | at most 500 ns | 345 ns | slow_cold | wake |
| Power-down current from VDDA and both IBIAS pins | at most 2 uA | 0.24 to 0.41 uA | fast_hot | pdown |
| Active power, both channels at mid-scale | at most 2.5 mW | 2.39 mW (channel A alone 1.34 mW) | typ | power |
| Offset, 3 sigma bounds of 30 samples (stretch) | within 10 mV | -8.6 to 3.3 mV | typ | offset |
| SNDR, 1 MHz sine of codes at 10 MS/s (stretch, model) | at least 46 dB | 49.64 to 49.68 dB | slow_hot | model |
| Model against transistors, full-scale settling | at most 15 % | 3.6 to 5.6 % | slow_hot | model |
| Model against transistors, code 0 to 136 (own row) | at most 15 % | 0.5 to 7.2 % | slow_cold | model |
| Controller bench around the model, failed checks | none | none |  | logic |
| Controller outputs unknown after reset | none | none |  | logic |
| Controller routing violations, stock OpenROAD flow | none | none |  | flow |
| Controller setup and hold slack, 100 MHz, slow and fast Liberty, 5 % derate | at least 0 ns | 0.243 ns, 0.098 ns |  | flow |
| Slew rate up, 1 V step into 2 pF (own row) | at least 30 V/us | 47.9 to 60.3 V/us | slow_hot | step |
| Slew rate down, 1 V step into 2 pF (own row) | at least 30 V/us | 37.7 to 49.7 V/us | slow_cold | step |
| Wrong-way excursion, full-scale and mid-string segment changes (own row) | at most 4 LSB | 1.13 to 1.70 LSB | fast_hot | settle |
| Settling up, code 0 to 136, to 0.5 LSB (own row) | at most 100 ns | 58.5 to 79.8 ns | slow_hot | settle |
| Settling down, code 255 to 120, to 0.5 LSB (own row) | at most 100 ns | 58.7 to 80.5 ns | slow_hot | settle |
| VDDA and IBIAS current with VDDD absent (own row) | at most 2 uA | 0.036 to 0.501 uA | fast_hot | supply |
| End switches closed with VDDD absent (own row) | none | none |  | supply |
| Controller sequence, break-before-make, stray enables, edges while Off, tap open on segment changes, both channels (own rows) | no error | no error |  | ctrl |
| Output noise at code 128, 1 kHz to 100 MHz, estimate from .noise (own row) | at most 977 uV | 208 to 289 uV | slow_hot | noise |
| OUT from VREFL with the clamp closed, function and pdown benches (own rows) | at most 4 LSB | 2.48 to 3.87 LSB | slow_hot | function, pdown |
| OUT from VREFL with the clamp closed, wake bench (own row) | at most 4 LSB | 1.77 to 4.02 LSB, missed at slow_hot (pending) | slow_hot | wake |
| OUT from VREFL with the clamp closed, wake after the VDDA ramp (own row) | at most 4 LSB | 2.23 to 3.76 LSB | slow_hot | supply |
| Crosstalk, quiet channel at mid-scale, peak | at most 2 LSB | 1.05 to 1.36 LSB | slow_cold | crosstalk |
| Crosstalk, quiet channel at mid-scale, settled change | at most 0.25 LSB | 0.062 to 0.064 LSB | slow_cold | crosstalk |
| Crosstalk, other channel waking up, quiet channel at code 8 (own row) | at most 2 LSB | 5.92 to 8.90 LSB, missed (pending) | slow_cold | crosstalk |
| Crosstalk, other channel powering down, quiet channel at code 8 (own row) | at most 2 LSB | 1.15 to 1.83 LSB | fast_hot | crosstalk |
| Rise of OUT above its level when RST_N falls, codes 255 and 128 (own row) | at most 4 LSB | 52.0 to 64.9 LSB, missed (pending) | slow_hot | reset |
| Core DRC, LVS (vdac_core.toml) | clean, match | clean, match |  |  |

The whole-macro benches (function, settle, wake, pdown, crosstalk, reset, the power bench's macro run
and the model bench's transistor step) run the controller's RTL in Icarus through d_cosim, with a kit
buffer cell at transistor level on every control, and both channels in one transient. Each prints
both channels' figures and the worse one under the row's name. The testbench harness brings VDDA,
the references and the bias sources up from zero over the first 10 ns and VDDD over the next few,
so the operating point is the unpowered macro. While VDDD is absent the VDDD detectors hold every
ladder switch open, the bias and buffers off and the clamps closed. RST_N is released at 20 ns, and
the clamp-hold figures count from 30 ns. The power figure adds the reference string (0.12 mW), the
analog macro on VDDA and VDDD with both channels at mid-scale (2.12 mW) and the controller at
transistor level as the OpenROAD flow synthesised it (0.16 mW, taken in the first cycles of both
channels' wake-up). With channel B powered down the macro takes 1.34 mW.

Five planted faults stand as [[fault]] entries, and signoff catches each: C2 on the wrong node in the
layout alone (LVS) and in schematic and layout alike (phase margin), both in signoff/vdac_core.toml;
the input pair's tail at half its units (the slew rows, and it moves the model's figures), the tap
enables without their falling-edge copy, and the quiet channel's tap closing with the other
channel's new end switches (both the logic bench), in signoff/vdac.toml. doc/design_review.rst lists
them.

![Full-scale steps at the four corners](doc/settle.png)

![Transfer, DNL and INL at the four corners](doc/linearity.png)

![Loop gain at the code of least phase margin](doc/loop.png)

![Wake-up at the four corners](doc/wake.png)

![Crosstalk: the quiet channel while the other steps onto its segment and while the other wakes up](doc/crosstalk.png)

![Spectrum of the model's sine record](doc/spectrum.png)

![The drawn core](doc/vdac_core.png)

`make plots` (doc/plots.py) makes the first six plots from the same signoff run, and layout/render.py
the layout picture from the built GDS.

## Set-up and use

On a fresh machine of this project's kind, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make function` | the main job: builds the controller and runs the whole macro converting codes at typical (`signoff sim signoff/vdac.toml function --corner typ`) |
| `make check` | the tests: Python unit tests, then `signoff run` on every configuration in signoff/, side by side, each with its own log in build/ci/ and its time |

`.ci/run` installs what it uses and calls `make check`, then prints signoff/pending and its wall and
CPU time. With two channels a whole run takes about 44 minutes on 8 cores, over the specification's
25 (2657 s and 311 CPU-minutes on a clean clone, see doc/design_review.rst, "Run time with two
channels"). The crosstalk, settle and
function benches are the longest single runs, 12 to 16 minutes a corner, and the crosstalk corners
start late, since signoff starts runs in the order of the rows. `make test` runs the Python tests
alone, and `signoff sim signoff/vdac.toml BENCH --corner typ` one bench at one corner.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/vdac.toml | models | the whole macro: ladder and shifters from their schematics, the core from its extracted layout |
| signoff/vdac_core.toml | analog | the drawn core: DRC, LVS, extraction, and its phase margin alone with 2 pF, extracted |

Targets outside CI, whose results are recorded in doc/: `make c2c1` (the C2/C1 sweep, doc/c2c1.rst),
`make crossings` (each block's shortest bench at the crossings of the specification's ranges,
doc/crossings.rst) and `make plots`. `make layout` draws the core into build/layout/.

### Controller flow

The controller goes through the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`, platform
ihp-sg13g2) with its work folder in build/flow/. `make synth` runs the flow's synthesis step alone and
writes its netlist as the subcircuit vdac_ctrl_gates of kit cells (build/synth/vdac_ctrl.spice, through
Yosys's write_spice), which the power bench simulates at transistor level. The flow bench (`make flow`,
or flow/run.py under signoff) places, builds the clock tree, routes and finishes that same netlist,
which takes about two minutes on 2 cores. It then prints the routing violations (DRC after detailed
routing plus antenna violations) and the worst setup and hold slack of the routed design, timed in one
session for each corner with the kit's slow or fast Liberty alone and the extracted parasitics.

| Ports | Constraint (flow/vdac_ctrl.sdc), 100 MHz, derate 0.95 early and 1.05 late |
|---|---|
| CODE, LOAD, EN, RST_N | arrive 0.2 to 3 ns after the clock edge, driven by sg13g2_buf_4 |
| switch enables, BIAS_EN, BUF_EN, CLAMP, READY | settled 2 ns after either clock edge, into 70 fF (a level shifter input and its wire) |

Port delays count from the mean clock arrival at the registers, so the SDC is read again once the
tree is built, and timing repair runs then. The inputs and READY are placed on the bottom edge and the
level shifters' controls on the top edge, which keeps every pin away from the power ring's via stacks.

### Real-number model

model/vdac_model.sv models the analog part in SystemVerilog reals for long records in Icarus. The
enables select a code, whose level is the ladder's DC level plus the buffer offset. After the level
shifter's delay the tap bus moves there with that code's time constant (the string's own at that code
plus its source resistance times the buffer's input capacitance), and the buffer slews at SR until it is within SR/(2 pi GBW) of the bus, then
settles with a pole at the loop's crossover and a second pole at GBW tan(PM). The tap bus holds while
no tap is selected. The clamp pulls OUT to VREFL through its on-resistance, against the buffer's
resistance while the buffer runs. The model reads its parameters from a file at run time
(`+vdac_params=FILE`). The model bench (meas/benches/model.py) writes that file at each corner from
block runs (loop AC at codes 0 and 255, a ladder step for SR, lag and the clamp against the buffer, the
ladder's 256 DC levels and source resistances, the string's time constant from AC runs of the ladder
at 28 codes, the core's offset, a shifter's delay), then runs its own
schedule (full-scale up and down, then 0 to 136) on the transistors and on the model, and the SNDR
record on the model. The logic bench runs the same model from the plan's slow-corner budget, so READY is checked
against the slowest settling that the design allows.

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, Magic and netgen, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command. signoff judges
every row of the locked specification (signoff/vdac.limits.toml) from the benches here. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. While items stand in signoff/pending the verdict is
`SIGNOFF OPEN`.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a file: vdac_analog, vdac_ladder, vdac_select (one channel's end switches, fine string, taps and shifters), vdac_coarse, vdac_fine, vdac_end_switch, vdac_tap_switch, vdac_level_shifter, vdac_vddd_detect, vdac_core, vdac_buffer, vdac_bias, vdac_clamp |
| layout/ | vdac_core.py, the KLayout script that draws the core from the kit's PCells, and render.py for its picture |
| rtl/ | vdac_ctrl.sv, the controller |
| model/ | vdac_model.sv, the real-number model of the analog part |
| bench/ | ngspice decks of the sign-off benches, the testbench harness, the d_cosim wrapper, the controller's logic bench and reset test, the model's testbench, block benches in bench/blocks/, host stimulus in bench/stim/ (written by meas/benches/stimulus.py), configurations of the sweeps outside CI in bench/sweeps/ |
| meas/ | measurement code (raw files, linearity, settling, worst-case picks) and the benches' post and command scripts, and the sweep scripts in meas/sweeps/ |
| flow/ | the controller's configuration of the OpenROAD flow (config.mk, vdac_ctrl.sdc and its step scripts), the flow bench's script run.py, and spice.tcl, which turns the synthesised netlist into SPICE |
| signoff/ | configurations, copies of the locked limits, pending list |
| doc/ | datasheet, design review, design failures, plots |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
