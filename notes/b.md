# Controller, model and flow: rows and requests

## Rows for signoff/vdac.toml

Both are in this branch's copy of signoff/vdac.toml.

```toml
[[bench]]
name = "ctrl"
deck = "bench/blocks/ctrl_cosim.sp"
post = "python3 -m meas.benches.ctrl"

# Planted logic fault: the quiet channel's tap closes with the other channel's new end switches
[[fault]]
patch = "tests/faults/quiet_tap_early.patch"
fails = "spec:logic_bench"
```

The fault row for tests/faults/tap_without_fall_copy.patch stays as it is. Its patch now applies to the
two-channel RTL without an offset.

The ctrl deck is written by `python3 -m meas.benches.ctrl --deck` from the schedule in
meas/benches/ctrl.py, and tests/test_ctrl_post.py checks that the committed deck is the generator's.

## Synthesised netlist

flow/spice.tcl writes build/synth/vdac_ctrl.spice with this subcircuit line (yosys names the bus bits
with a dot):

```
.SUBCKT vdac_ctrl_gates clk rst_n ena enb load addr.0 addr.1 code.0 ... code.7
+ sel_c_a.0 ... sel_c_a.16 sel_f_a.0 ... sel_f_a.15 bias_en_a buf_en_a clamp_a readya
+ sel_c_b.0 ... sel_c_b.16 sel_f_b.0 ... sel_f_b.15 bias_en_b buf_en_b clamp_b readyb vddd vss
```

This is the d_cosim node order of vdac_ctrl_dig.

## Requests for the host stimulus (meas/benches/stimulus.py)

- The model bench's macro run needs a two-channel `model` schedule and bench/stim/model.inc on the
  two-channel harness (ena, enb, addr). It reads v(outa) and v(xdut.tapa). model.host_file writes
  seven-field lines for any schedule whose events name ena, enb or addr.
- The model schedule can hold each step for 12 cycles instead of 30 (full-scale settling is at most
  about 71 ns at the slow corners, plus a 20 ns settled window). That is MODEL_DOWN = MODEL_UP + 12,
  MODEL_MID = MODEL_DOWN + 12 and MODEL_END = MODEL_MID + 12, which cuts the whole-macro run from
  1400 ns to about 860 ns.
- A model crosstalk schedule (B at code 128 while A steps full scale, onto and off B's segment and
  inside it) would replace model.crosstalk_schedule, which stands in for it.

## Runs on this branch

| Bench | Corner | Figures | Wall time |
|---|---|---|---|
| logic | (Icarus) | failures 0, reset_unknowns 0 | 7 s |
| logic with quiet_tap_early.patch | (Icarus) | failures 1146 | 5 s |
| logic with tap_without_fall_copy.patch | (Icarus) | failures 208 | 6 s |
| ctrl | typ, slow_cold, slow_hot, fast_hot | all five figures 0, 12 coarse changes seen | 33 s at typ |
| ctrl on the quiet_tap_early RTL | typ | tap_misses 20 | 33 s |
| ctrl on the tap_without_fall_copy RTL | typ | bbm_errors 4 | 33 s |
| flow | slow and fast Liberty, 5 % derate | violations 0, setup slack 0.404 ns, hold slack 0.139 ns | 184 s |
| model, schematic core, lags scaled | slow_cold | settle_error_pct 5.35, mid_settle_error_pct 4.64, sndr_db 49.65, model crosstalk 0.062 LSB peak and settled, fine_load_ratio 0.0039 | about 420 s |
| model, schematic core, lags scaled | slow_hot | settle_error_pct 6.06, mid_settle_error_pct 2.14, sndr_db 49.64, model crosstalk 0.062 LSB | 410 s |
| model, schematic core, lags unscaled | typ | settle_error_pct 5.68, mid_settle_error_pct 14.01, sndr_db 49.67 | 430 s |
| model, schematic core, string part scaled | fast_hot | settle_error_pct 6.86, mid_settle_error_pct 15.71 (missed), sndr_db 49.68 | about 430 s |
| model alone on those runs' block data, lags scaled | typ, fast_hot | settle_error_pct 5.74 and 7.03, mid_settle_error_pct 0.94 and 4.58 | seconds |

The model runs used a local copy of bench/stim/model.inc with EN on ENA and ENB, ADDR held
low, which was not committed. The whole-macro run inside the model bench took 368 to 376 s of the
wall time, so it is the critical path once the block runs share two workers. The block runs alone
took 104 to 126 s (ladder), 79 to 90 s (step), 31 to 62 s (string) and 32 to 35 s (loop).
