# Whole-macro benches on both channels

Every whole-macro bench now runs both channels in one transient. Each post script prints a figure
for each channel (NAME_a, NAME_b) and the worse of the two under the row's figure name, so the rows
in the limits file read the worse channel without any change. The host schedules are in
meas/benches/stimulus.py, which writes bench/stim/*.inc.

## Rows for signoff/vdac.toml

Our copy of signoff/vdac.toml already holds these entries, next to the other benches and rows.

```toml
[[bench]]
name = "crosstalk"
deck = "bench/crosstalk.sp"
post = "python3 -m meas.benches.crosstalk"

[[bench]]
name = "reset"
deck = "bench/reset.sp"
post = "python3 -m meas.benches.reset"

# Own rows: the quiet channel held in the lowest segment while the other wakes up or powers down
[[spec]]
name = "crosstalk_wake"
figure = "crosstalk.wake_lsb"
max = 2
unit = "LSB"
about = "Largest excursion of a channel's output, held in the lowest segment, while the other channel wakes up"

[[spec]]
name = "crosstalk_pdown"
figure = "crosstalk.pdown_lsb"
max = 2
unit = "LSB"
about = "Largest excursion of a channel's output, held in the lowest segment, while the other channel powers down"

# Own row: RST_N falling on a driven output
[[spec]]
name = "reset_rise"
figure = "reset.rise_lsb"
max = 4
unit = "LSB"
about = "Largest rise of OUT above its level before RST_N falls, at codes 255 and 128"
```

The locked rows crosstalk_peak and crosstalk_settled read crosstalk.peak_lsb and
crosstalk.settled_lsb from the same bench.

## How the crosstalk bench works

Both channels wake at the start, A on code 8 and B on 255. B powers down and wakes again while A
holds code 8 in the lowest segment, where a move of VREFL passes almost whole. The two channels then
swap codes and A does the same. After that, B goes to mid-scale (128) and A steps through 0, 255,
136, 127, 144, 129 and 128, which covers full-scale steps, steps onto and off B's segment and a tap
change inside it. Then the roles swap. Each window starts at the host change and ends once the step,
the applied code or the bias-off has settled, and its settled level is the mean of its last 20 ns.

A step onto a mid-string tap is held 13 cycles, as in the settle bench. While both channels sit on
one segment, the moving buffer's input current flows into the shared coarse nodes until that buffer
has settled (about 66 ns at typ), and with a 7-cycle hold the quiet channel read 0.38 LSB of
settled change where the settled shift is 0.06 LSB.

## Figures on the old core

All figures below come from `signoff sim signoff/vdac.toml BENCH --corner CORNER --samples 0 -j 1`
on the extracted core (built by `make layout`) with the schematic ladder, before the core repairs
land. The crosstalk rows are judged only after the repaired core lands.

| Figure | typ | slow_hot | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| crosstalk.peak_lsb | 3.197 | 3.374 | 3.692 | 2.780 | 2 |
| crosstalk.settled_lsb | 0.0618 | 0.0614 | 0.0620 | 0.0614 | 0.25 |
| crosstalk.wake_lsb | 8.474 | 5.635 | 8.625 | 8.107 | 2 (own row) |
| crosstalk.pdown_lsb | 1.367 | 1.248 | 1.326 | 1.811 | 2 (own row) |
| crosstalk.coarse_recovery_ns | 18.33 | 21.69 | 20.23 | 17.56 | |
| crosstalk.segment_recovery_ns | 44.48 | 52.94 | 50.33 | 39.43 | |
| reset.rise_lsb | 60.37 | 68.01 | 64.82 | 54.40 | 4 (own row) |
| function.error_lsb | 0.1038 | 0.1271 | | | 1 |
| function.clamp_lsb | 3.691 | 2.894 | | | 4 |
| settle.up_ns / down_ns | 39.36 / 43.63 | 45.68 / 51.53 | | | 100 |
| settle.mid_up_ns / mid_down_ns | 65.80 / 65.99 | 79.60 / 80.36 | | | 100 |
| settle.glitch_lsb | 1.449 | 1.095 | | | 4 |
| wake.wake_ns | 345.2 | 345.2 | | | 500 |
| wake.clamp_lsb | 3.691 | 2.894 | | | 4 |
| pdown.ivdda_ua | 0.3385 | 0.2403 | | | 2 |
| pdown.clamp_lsb | 3.691 | 2.894 | | | 4 |
| supply.ivdda_ua | 0.0471 | 0.0425 | | | 2 |
| supply.clamp_lsb | 2.719 | 3.756 | | | 4 |

The peak comes from the steps onto the quiet channel's segment (255 to 136 and 0 to 136). The moving
channel's end buses land on C8 and C9, which jump by about 40 LSB at typ, and the shared segment then
follows the moving buffer's own settling through its input current. The coarse nodes are within
0.25 LSB of their level 39 to 53 ns after the switch edge, so the quiet tap, which closes on the
second rising edge, sees 2.6 to 3.7 LSB. Every other step moves the quiet channel by at most 1.27 LSB (127 to 144 at fast_hot).
Full-scale steps recover in 17.6 to 21.7 ns, which is already past the second rising edge (15 ns after
the switch edge), so QuietHoldCycles = 2 is one cycle short at every corner run. The post script
prints the edge that each recovery asks for (quiet_tap_edge, 3, and quiet_tap_edge_segment, 5 at
typ and fast_hot, 6 at the slow corners).

The wake figure is the clamp meeting the running buffer (VREFL moves 9.8 to 14.5 LSB). Power-down
moves VREFL by 18 to 28 LSB through the code-zero step, and the quiet channel by 1.25 to 1.81 LSB.

The reset figure repeats the known case: gn falls before gp, and OUT rises 60 LSB (typ) to 68 LSB
(slow_hot) at both codes. With one RST_N, both channels' charge lands in VREFL at once (180 mV at typ, C8 27 LSB).

## Pending rows and failure notes

- `vdac:spec:crosstalk_wake`, `vdac:spec:crosstalk_pdown` and `vdac:spec:reset_rise` stand in
  signoff/pending until the repaired core lands, with the figures above as the old core's.
- `vdac:spec:crosstalk_peak` moves from "not built yet" to unmet (3.2 to 3.7 LSB on the old core).
  The cause is the shared segment's recovery when the other channel lands on it, which a longer
  quiet hold (five edges at typ) or less input charge from the moving buffer would cure.
- `reset_while_driving` in signoff/pending is now read by the row reset_rise.

## Run time

ngspice lowers trtol to 1 whenever the circuit holds an XSPICE device, so every deck with the
controller sets `xtrtol=7`, which restores the default. With KLU this gave 81 s against 131 s of
analysis for the first 250 ns of the reset deck at typ. The settle figures moved by at most 0.005
LSB and 0.04 ns against a run with trtol at 1 (1.454 against 1.449 LSB glitch, 39.40 against
39.36 ns up).

| Bench | Simulated | typ | slow_hot |
|---|---|---|---|
| function | 2060 ns | 810 s | 872 s |
| settle | 2240 ns | 917 s | 958 s |
| crosstalk | 2820 ns | 1209 s | 1044 s |
| wake | 460 ns | 139 s | 104 s |
| pdown | 720 ns | 187 s | 173 s |
| reset | 830 ns | 237 s | 261 s |
| supply | 8.4 us | 289 s | 222 s |

The times are ngspice's analysis time (sim_s in each log), with three of our runs and other work
on the machine. The two-channel macro runs at about 2.5 ns of simulated time a second, a third of
the single-channel rate, so the budget of about 240 s a corner is met only by wake and pdown, with
reset close to it. These seven benches take about 3800 s a corner, so some 250 core-minutes over
four corners, which on its own is more than 25 minutes on 8 cores. The crosstalk bench also uses
two thirds of signoff's 30-minute time-out for one run.

## For other files

- meas/benches/model.py (macro_run) saves v(out) and v(xdut.tap), which the two-channel harness
  names outa and xdut.tapa. bench/vdac_model_tb.sv still instantiates the one-channel controller
  and does not compile, so six tests in tests/test_model_bench.py fail on this branch as on main.
- bench/stim/model.inc now drives ENA, ENB and ADDR. The model schedule keeps the one-channel
  "en" key, which drives ENA, so the model's host file is unchanged.
- stimulus.power_up(code_a, code_b, en_cycle, channels="ab"), load(cycle, code, channel) and
  enable(cycle, level, channels) are what the power bench can import. POWER_END and POWER_WINDOW
  are unchanged.
