"""Command bench of the controller's logic: the self-checking testbench around the model, and the reset test."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

RTL = "rtl/vdac_ctrl.sv"
MODEL = "model/vdac_model.sv"
BENCH = "bench/vdac_ctrl_tb.sv"
RESET_TEST = "bench/vdac_ctrl_reset_tb.sv"

# The model runs at the plan's slow-corner budget, so that READY is judged against the slowest settling we
# allow: 5 ns of level shifter after the half cycle, 30 V/us both ways, 40 MHz and 55 deg at both ends of the
# ladder, no offset, and ideal levels from VREFL in steps of 1 V / 256. The tap bus lags 11 ns at every code
# (6 ns of string, and 50 kohm into 100 fF), above the slowest code's 10 ns at slow_hot. The clamp's 3 kohm
# loses to the buffer's 30 ohm, as in the core. A second fine string on a segment takes a = Rc / 16 Rf = 0.0039
# of it, about 0.06 LSB.
PARAMETERS = {
    "shifter_ns": 5.0,
    "sr_up_vus": 30.0,
    "sr_down_vus": 30.0,
    "gbw_low_mhz": 40.0,
    "pm_low_deg": 55.0,
    "gbw_high_mhz": 40.0,
    "pm_high_deg": 55.0,
    "offset_mv": 0.0,
    "vrefl_v": 1.2,
    "clamp_ns": 3.0,
    "clamp_ohm": 3000.0,
    "buffer_ohm": 30.0,
    "input_ff": 100.0,
    "fine_load_ratio": 0.0039,
}
STRING_NS = 6.0
SOURCE_OHM = 50e3
LSB_V = 1.0 / 256
SHOWN = 20

# lines with which iverilog and vvp report trouble of their own
TOOL_ERROR = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR|internal error|Segmentation|%\S+ error)"
                        r"|: (error|syntax error|sorry):", re.IGNORECASE)


def parameter_text():
    lines = ["# slow-corner budget of the plan, ideal ladder"]
    lines += [f"{key} {value:g}" for key, value in PARAMETERS.items()]
    lines += [f"level {code} {PARAMETERS['vrefl_v'] + code * LSB_V:.9f}" for code in range(256)]
    lines += [f"string {code} {STRING_NS:g}" for code in range(256)]
    lines += [f"source {code} {SOURCE_OHM:g}" for code in range(256)]
    return "\n".join(lines) + "\n"


def count(log, name, end, report):
    """The count printed as `name = N` by a testbench that ran to its end line.

    `end` starts the last line, which gives the number of checks or samples; `report` starts each
    line that the testbench prints for one counted event, and their number must match the count.
    """
    trouble = [line for line in log.splitlines() if TOOL_ERROR.search(line)]
    if trouble:
        raise ValueError(f"Icarus reported: {trouble[0].strip()}")
    finished = re.findall(rf"^{re.escape(end)} after (\d+) ", log, re.MULTILINE)
    if len(finished) != 1:
        raise ValueError(f"no line '{end} ...': the testbench stopped early")
    if int(finished[0]) == 0:
        raise ValueError(f"'{end}' after nothing was checked")
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines '{name} = N' in the log")
    value = int(values[0])
    reports = sum(1 for line in log.splitlines() if line.startswith(report))
    if reports != value:
        raise ValueError(f"{name} = {value}, but {reports} lines '{report} ...'")
    return value


def simulate(root, folder, name, sources, plusargs=()):
    """Compiles one testbench from the project's root and runs it in `folder`; returns its log."""
    image = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              cwd=root, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        log_path.write_text(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"iverilog failed on {name}: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    log = ran.stdout + ran.stderr
    log_path.write_text(log)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode} on {name}, see {log_path}")
    return log


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    parameters = folder / "logic_params.txt"
    parameters.write_text(parameter_text())

    try:
        start = time.monotonic()
        bench_log = simulate(root, folder, "logic_bench", [BENCH, RTL, MODEL],
                             [f"+vdac_params={parameters}"])
        failures = count(bench_log, "failures", "logic bench finished", "check failed at")
        bench_s = time.monotonic() - start

        start = time.monotonic()
        reset_log = simulate(root, folder, "logic_reset", [RESET_TEST, RTL])
        unknowns = count(reset_log, "reset_unknowns", "reset test finished", "unknown output at")
        reset_s = time.monotonic() - start
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"logic: {problem}")

    reports = [line for line in bench_log.splitlines() if line.startswith("check failed at")]
    for line in reports[:SHOWN]:
        print(line)
    if len(reports) > SHOWN:
        print(f"... and {len(reports) - SHOWN} more in logic_bench.log")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic: bench {bench_s:.1f} s, reset test {reset_s:.1f} s")


if __name__ == "__main__":
    main()
