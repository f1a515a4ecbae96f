# Test cases

| File | Contents | Generator |
|---|---|---|
| rc_step_binary.spiceraw | 1 kohm and 1 nF step response (41 points, 0 to 4 us, step at 0.5 us), binary | `ngspice -b rc_cases.sp`, run in this folder |
| rc_step_ascii.spiceraw | the same run, ASCII | `ngspice -b rc_cases.sp` |
| rc_ac_binary.spiceraw | the same circuit's AC response (17 points, 1 kHz to 10 MHz), binary complex | `ngspice -b rc_cases.sp` |
| rc_ac_ascii.spiceraw | the same AC run, ASCII complex | `ngspice -b rc_cases.sp` |
| logic_bench_tap_fault.log | the logic bench on a copy with tests/faults/tap_without_fall_copy.patch applied, 208 failed checks | `python3 -m meas.benches.logic` in that copy (its logic_bench.log) |
| logic_bench_no_params.log | the logic bench stopped by the model's $fatal, since its parameter file is missing | `vvp -n logic_bench.vvp +vdac_params=missing_params.txt` in the bench's run folder |
| logic_reset_clean.log | the reset test on the controller as it stands, no unknown output | `python3 -m meas.benches.logic` (its logic_reset.log) |
| flow_route_drc.rpt | detailed routing's DRC report with two violations | written by hand in the router's format |
| flow_antennas.rpt | antenna report after routing, two violating nets | written by hand in check_antennas' format |
| flow_route.log | routing log excerpt whose last counts are 2 DRC violations and 2 antenna nets | written by hand from a routing log |
| flow_timing.log | timing session log, setup slack 0.3289 ns and hold slack -0.0421 ns | the start of a slow-corner session, hold slack edited |
| crosstalk_run_tail.log | the last lines of ngspice's log of the crosstalk bench at typ, with its analysis time of 1208.46 s | `tail -8 run.log` of `signoff sim signoff/vdac.toml crosstalk --corner typ` |

The files use the suffix .spiceraw because the project ignores *.raw, which is kept for simulation output.
Truncated and garbled raw files and flow reports are made by the tests themselves in a temporary folder, and cut or garbled logs in memory.
