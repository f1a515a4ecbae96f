"""Command bench of active power at mid-scale.

Two runs at the corner that signoff sets: the analog macro with the controller in d_cosim, which gives the
reference string and the VDDA and VDDD currents of the macro, and the synthesised controller alone at
transistor level from the kit's cell netlists, which gives the clocked logic.
"""
import os
import subprocess
import sys
from pathlib import Path

from meas.benches import common, stimulus

ROOT = Path.cwd()
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONTROLLER = ROOT / "build/synth/vdac_ctrl.spice"
PORTS = ("clk rst_n en load " + " ".join(f"code{bit}" for bit in range(8)) + " "
         + " ".join(f"sel_c{index}" for index in range(17)) + " " + " ".join(f"sel_f{index}" for index in range(16))
         + " bias_en buf_en clamp ready")


FAILURES = ("error", "fatal", "simulation(s) aborted", "timestep too small", "unable to open", "mismatched xspice")


def inline(path):
    """A bench include with $ROOT filled in, since ngspice itself does not expand it."""
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body.replace("$ROOT", str(ROOT)))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=3600)
    log.write_text(result.stdout + result.stderr)
    failed = [line for line in log.read_text().splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or failed or not (folder / f"{name}.raw").exists():
        sys.exit(f"power: {name} run failed: {(failed or [f'exit {result.returncode}'])[0]}")
    return common.waveforms(name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    stop = stimulus.POWER_END * stimulus.PERIOD_NS
    start_window, stop_window = (stimulus.change_ns(cycle) for cycle in stimulus.POWER_WINDOW)
    stim = stimulus.pwl_include("power")

    macro = run(folder, "power_macro", f"""vdac active power, analog macro with the controller in d_cosim
.include {header}
.include {netlist}
.include {STDCELLS}
.include $ROOT/ip/vdac_analog.sp
{inline("bench/vdac_ctrl_cosim.inc")}
{inline("bench/harness.inc")}
{stim}
.control
set filetype=binary
save v(out) i(vvdda) i(vvddd) i(vrefh_src) v(vrefh) v(vrefl)
tran 0.05n {stop:g}n 0 0.5n
write power_macro.raw
.endc
.end
""")
    time = macro["time"]
    string_w = (-common.mean_over(time, macro["i(vrefh_src)"], start_window, stop_window)
                * common.mean_over(time, macro["v(vrefh)"] - macro["v(vrefl)"], start_window, stop_window))
    vdda_w = -common.mean_over(time, macro["i(vvdda)"], start_window, stop_window) * vdd
    shifter_w = -common.mean_over(time, macro["i(vvddd)"], start_window, stop_window) * vddd

    logic_stop = stimulus.POWER_LOGIC_END * stimulus.PERIOD_NS
    logic_start_window, logic_stop_window = (stimulus.change_ns(cycle) for cycle in stimulus.POWER_LOGIC_WINDOW)
    loads = "\n".join(f"cl_{port} {port} 0 10f" for port in PORTS.split()[12:])
    logic = run(folder, "power_logic", f"""vdac active power, synthesised controller at transistor level
.include {header}
.include {STDCELLS}
.include {CONTROLLER}
vvddd vddd 0 {vddd}
{stimulus.pwl_include("power_logic")}
xctrl {PORTS} vddd 0 vdac_ctrl_gates
{loads}
.control
set filetype=binary
save i(vvddd) v(bias_en)
tran 0.02n {logic_stop:g}n 0 0.2n
write power_logic.raw
.endc
.end
""")
    logic_w = -common.mean_over(logic["time"], logic["i(vvddd)"], logic_start_window, logic_stop_window) * vddd
    if common.value_at(logic["time"], logic["v(bias_en)"], logic_stop_window) < vddd / 2:
        sys.exit("power: the synthesised controller did not start its wake-up")

    analog_w = vdda_w + shifter_w
    print(f"string_mw = {string_w * 1e3:.4f}")
    print(f"analog_mw = {analog_w * 1e3:.4f}")
    print(f"logic_mw = {logic_w * 1e3:.4f}")
    print(f"total_mw = {(string_w + analog_w + logic_w) * 1e3:.4f}")


if __name__ == "__main__":
    main()
