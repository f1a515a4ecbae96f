"""Command bench of active power at mid-scale, both channels and channel A alone.

Two runs at the corner that signoff sets, side by side: the analog macro with the controller in d_cosim,
which gives the reference string and the VDDA and VDDD currents of the macro, and the synthesised
controller alone at transistor level from the kit's cell netlists, which gives the clocked logic.
"""
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas.benches import common, stimulus

ROOT = Path.cwd()
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONTROLLER = ROOT / "build/synth/vdac_ctrl.spice"
SUBCKT = "vdac_ctrl_gates"

# macro: both channels wake on code 128, then channel B powers down and A runs alone
MID_CODE = 128
EN_CYCLE = 5
BOTH_WINDOW = (42, 55)
B_OFF = 55
ALONE_WINDOW = (B_OFF + 16, B_OFF + 29)
MACRO_END = ALONE_WINDOW[1]

# logic: the gate-level controller costs about 5 s of CPU a nanosecond even with KLU, so it runs only
# into the first cycles of both channels' wake-up, where the counters toggle as well as the clock
LOGIC_EN = 1
LOGIC_WINDOW = (3, 6)
LOGIC_END = LOGIC_WINDOW[1]
OUTPUT_LOAD_F = 10e-15

FAILURES = ("error", "fatal", "simulation(s) aborted", "timestep too small", "unable to open", "mismatched xspice")


def inline(path):
    """A bench include with $ROOT filled in, since ngspice itself does not expand it."""
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def controller_ports(netlist):
    """Node names for the gate netlist's ports in its own order, bus bits as name0, name1, ..."""
    match = re.search(rf"^\.SUBCKT {SUBCKT} (.+)$", netlist, re.M | re.I)
    if not match:
        raise ValueError(f"no .SUBCKT {SUBCKT} line in the synthesised netlist")
    ports = [port.replace(".", "") for port in match.group(1).split()]
    if ports[-2:] != ["vddd", "vss"]:
        raise ValueError(f"the gate netlist ends its ports with {ports[-2:]}, not vddd vss")
    missing = [name for name in stimulus.INPUTS if name not in ports]
    if missing:
        raise ValueError(f"the gate netlist has no port for {', '.join(missing)}")
    return ports


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body.replace("$ROOT", str(ROOT)))
    log = folder / f"{name}.log"
    start = clock.time()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    failed = [line for line in log.read_text().splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or failed or not (folder / f"{name}.raw").exists():
        raise RuntimeError(f"{name} run failed: {(failed or [f'exit {result.returncode}'])[0]}")
    print(f"{name}_run_s = {clock.time() - start:.1f}")
    return name


def macro_deck(header, netlist):
    events = stimulus.power_up(MID_CODE, MID_CODE, EN_CYCLE) + stimulus.enable(B_OFF, 0, "b")
    # truncation tolerance as in the whole-macro benches; solver and integration rule come with the harness
    return f"""vdac active power, analog macro with the controller in d_cosim
.include {header}
.include {netlist}
.include {STDCELLS}
.include $ROOT/ip/vdac_analog.sp
{inline("bench/vdac_ctrl_cosim.inc")}
{inline("bench/harness.inc")}
{stimulus.pwl_text(events, MACRO_END, "power")}
.control
set filetype=binary
set xtrtol=7
save v(outa) v(outb) i(vvdda) i(vvddd) i(vrefh_src) v(vrefh) v(vrefl) i(vibias_a) i(vibias_b)
tran 0.05n {stimulus.change_ns(MACRO_END):g}n 0 0.5n
write power_macro.raw
.endc
.end
"""


def logic_deck(header, ports):
    events = [(0, {"rst_n": 0, "ena": 0, "enb": 0, "load": 0, "addr": 0, "code": MID_CODE}),
              (LOGIC_EN, {"rst_n": 1, "ena": 1, "enb": 1})]
    outputs = [port for port in ports[:-2] if port not in stimulus.INPUTS]
    loads = "\n".join(f"cl_{port} {port} 0 {OUTPUT_LOAD_F:g}" for port in outputs)
    # KLU cut the run about 2.5-fold on this netlist, with the same mean current in the window
    # as the default solver (466 uA at typ)
    return f"""vdac active power, synthesised controller at transistor level
.include {header}
.include {STDCELLS}
.include {CONTROLLER}
.options klu
vvddd vddd 0 {{vddd}}
{stimulus.pwl_text(events, LOGIC_END, "power_logic")}
xctrl {" ".join(ports[:-2])} vddd 0 {SUBCKT}
{loads}
.control
set filetype=binary
save i(vvddd) v(bias_en_a) v(bias_en_b)
tran 0.02n {stimulus.change_ns(LOGIC_END):g}n 0 0.2n
write power_logic.raw
.endc
.end
"""


def window(wave, name, cycles):
    start, stop = (stimulus.change_ns(cycle) for cycle in cycles)
    return common.mean_over(wave["time"], wave[name], start, stop)


def main():
    started = clock.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    ports = controller_ports(CONTROLLER.read_text())

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder, "power_macro", macro_deck(header, netlist)),
                pool.submit(run, folder, "power_logic", logic_deck(header, ports))]
        try:
            for job in jobs:
                job.result()
        except RuntimeError as error:
            sys.exit(f"power: {error}")
    macro = common.waveforms("power_macro")
    logic = common.waveforms("power_logic")

    logic_w = -window(logic, "i(vvddd)", LOGIC_WINDOW) * vddd
    stop_ns = stimulus.change_ns(LOGIC_END)
    for channel in common.CHANNELS:
        if common.value_at(logic["time"], logic[f"v(bias_en_{channel})"], stop_ns) < vddd / 2:
            sys.exit(f"power: the synthesised controller did not start channel {channel.upper()}'s wake-up")

    figures = {}
    for label, cycles in (("both", BOTH_WINDOW), ("a", ALONE_WINDOW)):
        span = window(macro, "v(vrefh)", cycles) - window(macro, "v(vrefl)", cycles)
        string_w = -window(macro, "i(vrefh_src)", cycles) * span
        vdda_w = -window(macro, "i(vvdda)", cycles) * vdd
        shifter_w = -window(macro, "i(vvddd)", cycles) * vddd
        figures[label] = (string_w, vdda_w + shifter_w)
        for channel in common.CHANNELS:
            # into the IBIAS pin; counted in the pins' own budget, not in the macro's power
            print(f"ibias_{channel}_{label}_ua = {window(macro, f'i(vibias_{channel})', cycles) * 1e6:.3f}")
        for channel in ("ab" if label == "both" else "a"):
            offset = window(macro, f"v(out{channel})", cycles) - window(macro, "v(vrefl)", cycles)
            if abs(offset - MID_CODE / 256 * span) > 4 * common.LSB_V:
                sys.exit(f"power: OUT{channel.upper()} is {offset:.4f} V above VREFL, not settled at code "
                         f"{MID_CODE}, in the {label} window")

    string_w, analog_w = figures["both"]
    print(f"string_mw = {string_w * 1e3:.4f}")
    print(f"analog_mw = {analog_w * 1e3:.4f}")
    print(f"logic_mw = {logic_w * 1e3:.4f}")
    print(f"total_mw = {(string_w + analog_w + logic_w) * 1e3:.4f}")
    string_a_w, analog_a_w = figures["a"]
    print(f"analog_one_mw = {analog_a_w * 1e3:.4f}")
    print(f"total_one_mw = {(string_a_w + analog_a_w + logic_w) * 1e3:.4f}")
    print(f"run_time_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    main()
