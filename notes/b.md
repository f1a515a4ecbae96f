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
