"""Command bench of the real-number model: its parameters from block runs, its steps against the transistors, SNDR."""
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from meas import raw, sndr
from meas.benches import settle, stimulus

ROOT = Path.cwd()
FAILURES = ("error", "fatal", "simulation(s) aborted", "timestep too small", "unable to open",
            "mismatched xspice", "failed")
MODEL_SOURCES = ["rtl/vdac_ctrl.sv", "model/vdac_model.sv", "bench/vdac_model_tb.sv"]
PARAMETERS = "vdac_model.params"
# ngspice runs at once, one thread each
JOBS = int(os.environ.get("VDAC_MODEL_JOBS", "2"))

# ladder step run: starts at code 240, a small step to 255 within the segment, full-scale down and up,
# the clamp against the buffer at code 255, then power-down
GAP_NS = stimulus.PERIOD_NS / 2
SMALL_NS = 25.0
DOWN_NS = 70.0
UP_NS = 190.0
FIGHT_NS = 270.0
POWER_DOWN_NS = 310.0
STEP_END_NS = 460.0
SETTLED_NS = 20.0

# small against the string's current, so the switches keep their operating points
TEST_CURRENT_A = 0.1e-6

# A's code for the shared-segment run, at the bottom of its segment, where B's string moves it most
SHARED_CODE = 128

# sine of codes: 103 cycles over 1024 updates of 10 clock cycles, after the model schedule's wake-up
SINE_CYCLES = 103
SINE_UPDATES = 1024
SINE_HOLD = 10
SINE_FIRST = stimulus.MODEL_UP
SINE_AMPLITUDE = 0.99 * 127.5

SUPPLIES = """* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 2.2
rrh rh vrefh 100
vrl rl 0 1.2
rrl rl vrefl 100

* IBIAS from a PMOS mirror on its own supply
vsupb supb 0 {vdd}
iref pref 0 10u
xpref pref pref supb supb sg13_hv_pmos w=10u l=2u ng=1
xpout ibias pref supb supb sg13_hv_pmos w=10u l=2u ng=1
"""

POWERED_UP = """* controls, powered up with the clamp open
vben ben 0 {vdd}
rben ben bias_en 100
vbenb benb 0 0
rbenb benb bias_en_b 100
vuen uen 0 {vdd}
ruen uen buf_en 100
vuenb uenb 0 0
ruenb uenb buf_en_b 100
vcl cl 0 0
rcl cl clamp 100
"""

SELECTS = [f"sel_c{node}" for node in range(17)] + [f"sel_f{tap}" for tap in range(16)]
SELECTS_B = [f"selb_c{node}" for node in range(17)] + [f"selb_f{tap}" for tap in range(16)]


def held_code_b(code):
    """Channel B's select sources at the code that the parameter bcode sets."""
    lines = [f".param bcode={code}", ".param bseg={floor(bcode/16)}", ".param bfine={bcode-16*floor(bcode/16)}",
             ".param btap={(bseg-2*floor(bseg/2)) > 0.5 ? 15-bfine : bfine}"]
    for node in range(17):
        lines.append(f"vselb_c{node} selb_c{node} 0 {{(bseg=={node} || bseg=={node - 1}) ? vddd : 0}}")
    for tap in range(16):
        lines.append(f"vselb_f{tap} selb_f{tap} 0 {{btap=={tap} ? vddd : 0}}")
    return "\n".join(lines) + "\n"


# Channel A on the selects. Channel B holds code zero, as it does while Off, so the level table
# carries B's fine string on segment 0.
LADDER = ("xladder vrefh vrefl tap tapb\n+ " + " ".join(SELECTS[:17]) + "\n+ " + " ".join(SELECTS[17:])
          + "\n+ " + " ".join(SELECTS_B[:17]) + "\n+ " + " ".join(SELECTS_B[17:])
          + "\n+ vddd vdda 0 vdac_ladder\nxctap tap 0 cparasitic c=15f\n")


class BenchError(Exception):
    pass


def selected(code):
    segment, fine = divmod(code, 16)
    tap = 15 - fine if segment % 2 else fine
    return {f"sel_c{segment}", f"sel_c{segment + 1}", f"sel_f{tap}"}


HELD_B = held_code_b(0)


def select_sources(value_of, element="v"):
    """A source and 100 ohm for every ladder select, its value from value_of(select)."""
    lines = []
    for name in SELECTS:
        short = name.replace("sel_", "s")
        lines += [f"{element}{short} {short} 0 {value_of(name)}", f"r{short} {short} {name} 100"]
    return "\n".join(lines) + "\n"


def pwl(level, changes, supply="vddd"):
    """PWL text from a first level (0 or 1) and (time, level) changes, with 0.1 ns edges."""
    points = [(0.0, level)]
    for at_ns, new in changes:
        points += [(at_ns, points[-1][1]), (at_ns + stimulus.EDGE_NS, new)]
    return "pwl(" + " ".join(f"{at:g}n {{{value}*{supply}}}" for at, value in points) + ")"


def deck(title, body, control, klu=True):
    # KLU took about a fifth off the ladder sweeps, with the same levels, but doubled the loop's
    # AC run
    solver = ".options klu\n" if klu else ""
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{solver}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")


def run(folder, name, text, timings):
    """One ngspice run in the bench folder; a failure anywhere stops the bench."""
    started = time.monotonic()
    path = folder / f"{name}.sp"
    path.write_text(text.replace("$ROOT", str(ROOT)))
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} run timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if any(word in line.lower() for word in FAILURES)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name} run failed: {(failed or [f'exit {result.returncode}'])[0]}")
    timings[name] = time.monotonic() - started


def vectors(folder, name):
    try:
        return raw.read(folder / f"{name}.raw")
    except raw.RawFileError as error:
        raise BenchError(str(error)) from error


def crossing(time_ns, values, level, after_ns):
    """First time after `after_ns` at which the waveform passes `level`, either way."""
    inside = time_ns > after_ns
    t, v = time_ns[inside], values[inside]
    above = v > level
    changes = numpy.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise BenchError(f"the waveform never passes {level:.4f} after {after_ns:g} ns")
    index = changes[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + share * (t[index + 1] - t[index]))


def mean_before(time_ns, values, at_ns, span_ns=SETTLED_NS):
    inside = (time_ns > at_ns - span_ns) & (time_ns <= at_ns)
    if inside.sum() < 2:
        raise BenchError(f"no settled samples before {at_ns:g} ns")
    return float(numpy.mean(values[inside]))


# block runs

def loop_run(folder, timings):
    """Loop gain at codes 0 and 255, the loop broken at OUT as in the loop bench."""
    def expression(name):
        if name.startswith("sel_c"):
            node = int(name[5:])
            return f"{{(cseg=={node} || cseg=={node - 1}) ? vddd : 0}}"
        return f"{{ftap=={int(name[5:])} ? vddd : 0}}"

    body = f""".include $ROOT/ip/vdac_core.sp
.include $ROOT/ip/vdac_ladder.sp
.param code=0
.param cseg={{floor(code/16)}}
.param fcode={{code-16*floor(code/16)}}
.param ftap={{(cseg-2*floor(cseg/2)) > 0.5 ? 15-fcode : fcode}}
{SUPPLIES}
{POWERED_UP}
* ladder selects for the code
{select_sources(expression)}
{HELD_B}
{LADDER}
* core with its loop opened between OUT and FB
* 1 GH carries the DC feedback and 1 F injects the test signal at FB.
xcore tap fb out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p
lfb out fb 1g
cinj inj fb 1
vinj inj 0 dc 0 ac 1
"""
    control = """set filetype=binary
foreach c 0 255
  alterparam code = $c
  reset
  op
  ac dec 40 10k 2g
  write loop_{$c}.raw v(out) v(fb)
end"""
    run(folder, "loop", deck("vdac model bench: loop gain at codes 0 and 255", body, control, klu=False), timings)
    figures = {}
    for code, side in ((0, "low"), (255, "high")):
        wave = vectors(folder, f"loop_{code}")
        gbw_hz, pm_deg = crossover(numpy.real(wave["frequency"]), -wave["v(out)"] / wave["v(fb)"])
        figures[f"gbw_{side}_mhz"] = gbw_hz / 1e6
        figures[f"pm_{side}_deg"] = pm_deg
    return figures


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain, from its first crossing of 0 dB."""
    gain_db = 20 * numpy.log10(numpy.abs(loop))
    phase_deg = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    below = numpy.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if below.size == 0 or gain_db[0] < 20:
        raise BenchError("the loop gain does not fall through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = numpy.log10(frequency[index]) + share * numpy.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return float(10 ** log_f), float(180 + phase)


def swept_select(name):
    if name.startswith("sel_c"):
        node = int(name[5:])
        return f"v = abs(segment(v(code)) - {node - 0.5}) < 1 ? vddd : 0"
    return f"v = abs(tap_of(v(code)) - {int(name[5:])}) < 0.5 ? vddd : 0"


# ladder alone, its selects following the code that vcode sets
SWEPT_LADDER = f""".include $ROOT/ip/vdac_ladder.sp
{SUPPLIES}
* The swept code and floor() are not exact whole numbers and == misses some of them,
* so segments and taps are compared within half a step.
.func segment(x) {{floor(x/16 + 1/32)}}
.func fine(x) {{x - 16*segment(x)}}
.func tap_of(x) {{segment(x) - 2*floor(segment(x)/2 + 1/4) > 0.5 ? 15 - fine(x) : fine(x)}}
vcode code 0 0
{select_sources(swept_select, element="b")}
{HELD_B}
{LADDER}"""


def ladder_run(folder, timings):
    """DC level and source resistance of every code at the tap bus.

    The selects follow a swept source. A second sweep pushes a small current into the tap bus.
    """
    body = f"""{SWEPT_LADDER}
itest 0 tap dc 0
"""
    control = f"""set filetype=binary
dc vcode 0 255 1
write ladder.raw v(tap) v(code)
alter itest dc = {TEST_CURRENT_A:g}
dc vcode 0 255 1
write ladder_loaded.raw v(tap) v(code)
alter itest dc = 0
alter vcode dc = {SHARED_CODE}
op
write shared_alone.raw v(tap)
alterparam bcode = {SHARED_CODE}
reset
alter itest dc = 0
alter vcode dc = {SHARED_CODE}
op
write shared_both.raw v(tap)"""
    run(folder, "ladder", deck("vdac model bench: ladder levels and tap resistance of all codes", body, control),
        timings)
    sweeps = []
    for name in ("ladder", "ladder_loaded"):
        wave = vectors(folder, name)
        levels = numpy.real(wave["v(tap)"])
        codes = numpy.real(wave["v(code)"])
        if levels.size != 256 or not numpy.allclose(codes, numpy.arange(256), atol=1e-6):
            raise BenchError(f"the {name} sweep holds {levels.size} points, not codes 0 to 255")
        sweeps.append(levels)
    alone, both = (float(numpy.real(vectors(folder, name)["v(tap)"])[0]) for name in ("shared_alone", "shared_both"))
    ratio = load_ratio(sweeps[0], alone, both)
    return [float(level) for level in sweeps[0]], tap_resistance(*sweeps, TEST_CURRENT_A), ratio


def load_ratio(levels, alone, both):
    """The part of a coarse unit that a second fine string takes, from SHARED_CODE with B moved onto its segment.

    B's string leaves segment 0, below every point of segment 8, for the unit under SHARED_CODE, which lies
    almost wholly above the tap, so the tap rises by the ratio times (1 - the part of the unit below it) units.
    """
    unit = 16 * (levels[255] - levels[0]) / 255
    below = (SHARED_CODE + 0.5) / 16 - SHARED_CODE // 16
    ratio = (both - alone) / (unit * (1 - below))
    if not 0 < ratio < 0.1:
        raise BenchError(f"a second fine string moves code {SHARED_CODE} by {1e3 * (both - alone):.3f} mV, "
                         f"a load ratio of {ratio:.4f}")
    return float(ratio)


def tap_resistance(levels, loaded, current):
    """Source resistance at the tap bus of each code, from its level with and without a test current."""
    resistance = (numpy.asarray(loaded) - numpy.asarray(levels)) / current
    if resistance.shape != (256,) or not numpy.all(numpy.isfinite(resistance)) or resistance.min() <= 0:
        raise BenchError("the tap bus does not rise under its test current at every code")
    return resistance


# Codes of the string's AC runs: every tap of segment 8 and three taps (fine codes 0, 7 and 15) of
# segments 0, 4, 12 and 15. Each code needs an operating point of its own, and every one of them falls
# back to gmin stepping as the shifter latches flip, at about 0.7 s a code at typ.
STRING_SEGMENTS = (0, 4, 8, 12, 15)
STRING_FINE = (0, 7, 15)
MIDDLE_SEGMENT = 8
STRING_CODES = sorted({16 * segment + fine for segment in STRING_SEGMENTS for fine in STRING_FINE}
                      | {16 * MIDDLE_SEGMENT + fine for fine in range(16)})
STRING_HZ = 1e6

# The impedance at 1 MHz and the small step give each tap's Elmore delay. A step's tail follows the
# network's dominant pole, which for a distributed RC line is 8/pi^2 of the Elmore delay, so the lags
# written for the model are scaled by it. Unscaled, the model settled the mid-string step 14 % late
# at typ and 20 % late at fast_hot (schematic core).
DISTRIBUTED_RC = 8 / math.pi ** 2


def string_run(folder, timings):
    """Impedance at the tap bus of the ladder alone at each of STRING_CODES."""
    body = f"""{SWEPT_LADDER}
itest 0 tap dc 0 ac 1
"""
    steps = "\n".join(f"alter vcode dc = {code}\nac lin 1 {STRING_HZ:g} {STRING_HZ:g}\nwrdata string.txt v(tap)"
                       f"\ndestroy all" for code in STRING_CODES)
    control = f"set wr_singlescale\nset appendwrite\n{steps}"
    (folder / "string.txt").unlink(missing_ok=True)
    run(folder, "string", deck("vdac model bench: tap bus impedance of the ladder at a few codes", body, control),
        timings)
    # A failed operating point becomes a transient one, which leaves the shifter latches undecided.
    if "transient op" in (folder / "string.log").read_text().lower():
        raise BenchError("an operating point of the string run fell back to a transient one")
    try:
        text = (folder / "string.txt").read_text()
    except OSError as error:
        raise BenchError(f"the string run wrote no impedances: {error.strerror}") from error
    return string_times(text)


def string_times(text):
    """The string's own time constant in ns at each of STRING_CODES, from lines `f re(Z) im(Z)`.

    A source resistance R with its capacitance gives Z = R / (1 + j w tau) at low frequency.
    """
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise BenchError(f"unreadable string impedance: {error}") from error
    if rows.shape != (len(STRING_CODES), 3) or not numpy.all(numpy.isfinite(rows)):
        raise BenchError(f"the string run gave {rows.shape[0] if rows.ndim == 2 else 0} impedances of 3 columns, "
                         f"not {len(STRING_CODES)}")
    if not numpy.allclose(rows[:, 0], STRING_HZ, rtol=1e-6):
        raise BenchError("the string impedances are not at the run's frequency")
    tau_ns = -rows[:, 2] / (2 * math.pi * STRING_HZ * rows[:, 1]) * 1e9
    if rows[:, 1].min() <= 0 or tau_ns.min() <= 0:
        raise BenchError("the string's impedance is not resistive and capacitive at every code")
    return dict(zip(STRING_CODES, (float(tau) for tau in tau_ns)))


def string_lags(sampled):
    """The string's own time constant at every code, from the sampled codes.

    Segment 8 gives the shape along the fine string. The other segments differ from it through their
    place on the coarse string and their end switches' bias, and that difference is taken linearly
    between the sampled fine codes and then between the sampled segments.
    """
    if set(sampled) != set(STRING_CODES):
        raise BenchError("the string's time constant is missing at some of its sampled codes")
    middle = [sampled[16 * MIDDLE_SEGMENT + fine] for fine in range(16)]
    lags = []
    for code in range(256):
        segment, fine = divmod(code, 16)
        shifts = [numpy.interp(fine, STRING_FINE, [sampled[16 * other + near] - middle[near] for near in STRING_FINE])
                  for other in STRING_SEGMENTS]
        lags.append(float(middle[fine] + numpy.interp(segment, STRING_SEGMENTS, shifts)))
    return lags


def input_capacitance(resistance, string_ns, lag_ns):
    """Capacitance in fF at the tap bus beyond the ladder's own, from the small step onto code 255."""
    capacitance = (lag_ns - string_ns[255]) / resistance[255] * 1e6
    if not capacitance > 0:
        raise BenchError(f"the small step's lag of {lag_ns:.3f} ns is within the string's own "
                         f"{string_ns[255]:.3f} ns at code 255")
    return capacitance


def offset_run(folder, timings):
    body = f""".include $ROOT/ip/vdac_core.sp
{SUPPLIES}
{POWERED_UP}
vin inp 0 1.7
xcore inp out out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p
"""
    control = """set filetype=binary
op
write offset.raw v(out) v(inp)"""
    run(folder, "offset", deck("vdac model bench: core offset in unity gain", body, control), timings)
    wave = vectors(folder, "offset")
    return float(1e3 * (wave["v(out)"][0] - wave["v(inp)"][0]))


def shifter_run(folder, timings):
    """Level-shifter delay of the edge that closes a switch, mid-swing to mid-swing."""
    body = """.include $ROOT/ip/vdac_level_shifter.sp
.include $ROOT/ip/vdac_end_switch.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* VDDD-level control through a small source resistance
vsource source 0 pulse(0 {vddd} 2n 100p 100p 20n 40n)
rsource source in 200
xwire_in in 0 cparasitic c=10f

* shifter loaded with one end switch and its gate wiring
xshifter in on on_b 0 0 vddd vdda 0 vdac_level_shifter
xwire_on on 0 cparasitic c=30f
xwire_on_b on_b 0 cparasitic c=30f
xswitch node_a node_b on on_b vdda 0 vdac_end_switch
vnode node_a 0 1.7
rnode node_b 0 10k
"""
    control = """set filetype=binary
tran 10p 20n
write shifter.raw v(in) v(on) v(on_b) v(vdda) v(vddd)"""
    run(folder, "shifter", deck("vdac model bench: level-shifter delay", body, control), timings)
    wave = vectors(folder, "shifter")
    t = wave["time"] * 1e9
    half_d = wave["v(vddd)"][0] / 2
    half_a = wave["v(vdda)"][0] / 2
    start = crossing(t, wave["v(in)"], half_d, 0.0)
    # the NMOS gate rises and the PMOS gate falls; the switch is taken as closed when both have passed
    return max(crossing(t, wave["v(on)"], half_a, start), crossing(t, wave["v(on_b)"], half_a, start)) - start


def step_run(folder, timings):
    """Ladder and core with 2 pF, stepped as the controller steps them, then clamped and powered down.

    Old end switches and the tap open at each step and the new ones close half a cycle later. The clamp
    closes on the running buffer, as in the controller's power-down, before buffer and bias turn off.
    """
    low, high, first = selected(0), selected(255), selected(240)

    def expression(name):
        changes = []
        if name in first - high:
            changes.append((SMALL_NS, 0))
        if name in high - first:
            changes.append((SMALL_NS + GAP_NS, 1))
        if name in high:
            changes.append((DOWN_NS, 0))
        if name in low:
            changes += [(DOWN_NS + GAP_NS, 1), (UP_NS, 0)]
        if name in high:
            changes.append((UP_NS + GAP_NS, 1))
        return pwl(1 if name in first else 0, sorted(changes))

    power_down = [(POWER_DOWN_NS, 0)]
    power_down_b = [(POWER_DOWN_NS, 1)]
    clamp_on = [(FIGHT_NS, 1)]
    body = f""".include $ROOT/ip/vdac_core.sp
.include $ROOT/ip/vdac_ladder.sp
{SUPPLIES}
* powered up, then clamp on, then buffer and bias off together
vben ben 0 {pwl(1, power_down, "vdd")}
rben ben bias_en 100
vbenb benb 0 {pwl(0, power_down_b, "vdd")}
rbenb benb bias_en_b 100
vuen uen 0 {pwl(1, power_down, "vdd")}
ruen uen buf_en 100
vuenb uenb 0 {pwl(0, power_down_b, "vdd")}
ruenb uenb buf_en_b 100
vcl cl 0 {pwl(0, clamp_on, "vdd")}
rcl cl clamp 100

* code 240 to 255, to 0 and back
{select_sources(expression)}
{HELD_B}
{LADDER}
xcore tap out out ibias vrefl bias_en bias_en_b buf_en buf_en_b clamp vdda 0 vdac_core
cload out 0 2p
"""
    control = f"""set filetype=binary
save v(out) v(tap) v(vrefl) i(vrl)
tran 0.05n {STEP_END_NS:g}n 0 0.25n
write step.raw"""
    run(folder, "step", deck("vdac model bench: ladder and core stepped, then powered down", body, control),
        timings)
    wave = vectors(folder, "step")
    t, out, tap = wave["time"] * 1e9, wave["v(out)"], wave["v(tap)"]

    figures = {}
    # slew between 20 and 80 % of each step, as in the step bench
    steps = {"down": (DOWN_NS, UP_NS), "up": (UP_NS, FIGHT_NS)}
    for name, (start, stop) in steps.items():
        before, after = mean_before(t, out, start), mean_before(t, out, stop)
        t20 = crossing(t, out, before + 0.2 * (after - before), start)
        t80 = crossing(t, out, before + 0.8 * (after - before), start)
        figures[f"sr_{name}_vus"] = 0.6 * abs(after - before) / (t80 - t20) * 1e3

        # tap bus from the closing of the new switches, taken as first order
        before, after = mean_before(t, tap, start), mean_before(t, tap, stop)
        t20 = crossing(t, tap, before + 0.2 * (after - before), start + GAP_NS)
        t80 = crossing(t, tap, before + 0.8 * (after - before), start + GAP_NS)
        figures[f"lag_{name}_ns"] = (t80 - t20) / math.log(4)

    # Tap bus in a 15 LSB step onto code 255, which moves one tap switch and keeps the buffer linear.
    # The full-scale steps swing the switches' resistance and the buffer's input with them.
    before, after = mean_before(t, tap, SMALL_NS), mean_before(t, tap, DOWN_NS)
    t20 = crossing(t, tap, before + 0.2 * (after - before), SMALL_NS + GAP_NS)
    t80 = crossing(t, tap, before + 0.8 * (after - before), SMALL_NS + GAP_NS)
    figures["lag_small_ns"] = (t80 - t20) / math.log(4)

    figures.update(fight(t, out, wave["v(vrefl)"], wave["i(vrl)"]))

    # clamp from where it held OUT against the buffer towards VREFL, which the string's current holds above 1.2 V
    before = mean_before(t, out, POWER_DOWN_NS)
    vrefl = mean_before(t, wave["v(vrefl)"], STEP_END_NS)
    if abs(out[-1] - vrefl) > 10e-3:
        raise BenchError(f"the clamp leaves OUT {1e3 * (out[-1] - vrefl):.1f} mV from VREFL")
    figures["vrefl_v"] = vrefl
    figures["clamp_ns"] = crossing(t, out, vrefl + math.exp(-1) * (before - vrefl), POWER_DOWN_NS) - POWER_DOWN_NS
    return figures


def fight(time_ns, out, vrefl, vrefl_current):
    """Clamp and buffer resistances from OUT before and while the clamp closes on the running buffer.

    The clamp's current is the rise of the VREFL source's current. OUT's drop from its driven level
    gives the buffer's resistance, and its height above VREFL the clamp's.
    """
    driven = mean_before(time_ns, out, FIGHT_NS)
    held = mean_before(time_ns, out, POWER_DOWN_NS)
    current = mean_before(time_ns, vrefl_current, POWER_DOWN_NS) - mean_before(time_ns, vrefl_current, FIGHT_NS)
    if current <= 0 or not driven >= held > mean_before(time_ns, vrefl, POWER_DOWN_NS):
        raise BenchError(f"no fight between clamp and buffer: OUT {driven:.4f} V, then {held:.4f} V "
                         f"with {1e6 * current:.1f} uA into VREFL")
    return {"clamp_ohm": (held - mean_before(time_ns, vrefl, POWER_DOWN_NS)) / current,
            "buffer_ohm": (driven - held) / current}


# full-scale steps on transistors and on the model

def inline(path):
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def macro_run(folder, timings):
    """The whole macro through the model schedule, saving OUT and the tap bus alone."""
    body = f""".include $ROOT/ip/vdac_analog.sp
{inline("bench/vdac_ctrl_cosim.inc")}
{inline("bench/harness.inc")}
{inline("bench/stim/model.inc")}
"""
    # KLU, the harness's trapezoidal rule and the default truncation tolerance took this run from
    # 490 s to about 200 s at typ
    control = f"""set filetype=binary
set xtrtol=7
save v(outa) v(xdut.tapa)
tran 0.05n {stimulus.MODEL_END * stimulus.PERIOD_NS:g}n 0 0.5n
write macro.raw"""
    run(folder, "macro", deck("vdac model bench: full-scale and mid-string steps on the whole macro", body,
                              control), timings)
    wave = vectors(folder, "macro")
    return wave["time"] * 1e9, wave["v(outa)"]


def step_times(time_ns, out):
    """Settling times of the model schedule's steps: full-scale up, full-scale down, mid-string."""
    loads = [stimulus.MODEL_UP, stimulus.MODEL_DOWN, stimulus.MODEL_MID, stimulus.MODEL_END]
    try:
        return tuple(settle.step_ns(time_ns, out, start, stop) for start, stop in zip(loads, loads[1:]))
    except ValueError as error:
        raise BenchError(f"settling not measured: {error}") from error


def error_pct(model_ns, transistor_ns):
    """Largest relative difference of the model's settling times from the transistors', in %."""
    if len(model_ns) != len(transistor_ns) or not transistor_ns:
        raise BenchError("settling times to compare are missing")
    if min(transistor_ns) <= 0:
        raise BenchError(f"the transistors' settling times {', '.join(f'{ns:g}' for ns in transistor_ns)} ns "
                         f"are not all positive, so OUTA never stepped")
    return 100 * max(abs(ours - theirs) / theirs for ours, theirs in zip(model_ns, transistor_ns))


def host_file(path, events):
    """The controller's inputs at each cycle where one changes, as "cycle rst_n ena enb load addr code"."""
    state = {"rst_n": 0, "ena": 0, "enb": 0, "load": 0, "addr": 0, "code": 0}
    lines = {}
    for cycle, change in sorted(events, key=lambda event: event[0]):
        unknown = set(change) - set(state)
        if unknown:
            raise BenchError(f"host input {', '.join(sorted(unknown))} is not one of the model's")
        state.update(change)
        lines[cycle] = (f"{cycle} {state['rst_n']} {state['ena']} {state['enb']} {state['load']} "
                        f"{state['addr']} {state['code']}")
    path.write_text("\n".join(lines.values()) + "\n")


def model_run(folder, name, events, end_cycle, step_ps, timings):
    started = time.monotonic()
    host_file(folder / f"{name}.host", events)
    command = ["vvp", "-n", str(folder / "vdac_model_tb.vvp"), f"+vdac_params={folder / PARAMETERS}",
               f"+host={folder / f'{name}.host'}", f"+wave={folder / f'{name}.wave'}", f"+step_ps={step_ps}",
               f"+stop_cycle={end_cycle}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"model run {name} timed out") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    try:
        wave = numpy.loadtxt(folder / f"{name}.wave", ndmin=2)
    except ValueError as error:
        raise BenchError(f"model run {name} wrote an unreadable wave: {error}") from error
    if wave.shape[1] != 3 or wave[-1, 0] < end_cycle * stimulus.PERIOD_NS - step_ps * 1e-3:
        raise BenchError(f"model run {name} stopped short of {end_cycle * stimulus.PERIOD_NS:g} ns")
    timings[f"model_{name}"] = time.monotonic() - started
    return (wave[:, 0],) + tuple(wave[:, column] for column in range(1, wave.shape[1]))


def compile_model(folder, timings):
    started = time.monotonic()
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "vdac_model_tb.vvp")]
                            + [str(ROOT / source) for source in MODEL_SOURCES],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"the model does not compile: {result.stderr.strip()[:300]}")
    timings["model_compile"] = time.monotonic() - started


def sine_codes():
    n = numpy.arange(SINE_UPDATES)
    return numpy.round(127.5 + SINE_AMPLITUDE * numpy.sin(2 * math.pi * SINE_CYCLES * n / SINE_UPDATES)).astype(int)


def sine_samples(time_ns, out):
    """Each update's OUT just before the edge that applies the next code."""
    ends = SINE_FIRST + SINE_HOLD * (numpy.arange(SINE_UPDATES) + 1)
    at_ns = numpy.array([stimulus.edge_ns(cycle) - 0.05 for cycle in ends])
    return numpy.interp(at_ns, time_ns, out)


def sine_sndr(folder, timings):
    wake = [event for event in stimulus.model_schedule()[0] if event[0] < stimulus.MODEL_UP]
    events = list(wake)
    for index, code in enumerate(sine_codes()):
        events += stimulus.load(SINE_FIRST + SINE_HOLD * index, int(code))
    end = SINE_FIRST + SINE_HOLD * SINE_UPDATES + 1
    time_ns, out, *_ = model_run(folder, "sine", events, end, 1000, timings)
    samples = sine_samples(time_ns, out)
    try:
        return sndr.sndr_db(samples, SINE_CYCLES)
    except ValueError as error:
        raise BenchError(f"SNDR not measured: {error}") from error


# Crosstalk in the model: B holds mid-scale while A makes full-scale steps, steps onto and off B's
# segment and within it. This two-channel schedule stands here until the host stimulus has one.
CROSSTALK_B_CODE = 128
CROSSTALK_A_CODES = [255, 0, 143, 128, 127, 112, 255, 136, 0]
CROSSTALK_FIRST = 50
CROSSTALK_HOLD = 15


def crosstalk_schedule():
    events = [(2, {"rst_n": 1}), (3, {"load": 1, "addr": 1, "code": CROSSTALK_B_CODE}), (4, {"load": 0}),
              (5, {"ena": 1, "enb": 1})]
    for index, code in enumerate(CROSSTALK_A_CODES):
        cycle = CROSSTALK_FIRST + CROSSTALK_HOLD * index
        events += [(cycle, {"load": 1, "addr": 0, "code": code}), (cycle + 1, {"load": 0})]
    return events, CROSSTALK_FIRST + CROSSTALK_HOLD * len(CROSSTALK_A_CODES) + 1


def crosstalk_figures(time_ns, quiet, lsb):
    """Peak and settled change of the quiet channel over each of A's steps, in LSB of the level table."""
    reference = mean_before(time_ns, quiet, stimulus.edge_ns(CROSSTALK_FIRST), 5.0)
    peak = settled = 0.0
    for index in range(len(CROSSTALK_A_CODES)):
        start = stimulus.edge_ns(CROSSTALK_FIRST + CROSSTALK_HOLD * index)
        stop = start + CROSSTALK_HOLD * stimulus.PERIOD_NS
        inside = (time_ns > start) & (time_ns <= stop)
        peak = max(peak, float(numpy.abs(quiet[inside] - reference).max()))
        settled = max(settled, abs(mean_before(time_ns, quiet, stop, 5.0) - reference))
    return peak / lsb, settled / lsb


def model_crosstalk(folder, levels, timings):
    events, end = crosstalk_schedule()
    time_ns, _, quiet = model_run(folder, "crosstalk", events, end, 100, timings)
    return crosstalk_figures(time_ns, quiet, (levels[255] - levels[0]) / 255)


KEYS = ["shifter_ns", "sr_up_vus", "sr_down_vus", "gbw_low_mhz", "pm_low_deg", "gbw_high_mhz", "pm_high_deg",
        "offset_mv", "vrefl_v", "clamp_ns", "clamp_ohm", "buffer_ohm", "input_ff", "fine_load_ratio"]


def write_parameters(path, figures, levels, strings, sources):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = [f"# vdac_model parameters at corner {corner}, from the model bench's block runs"]
    lines += [f"{key} {figures[key]:.6g}" for key in KEYS]
    lines += [f"level {code} {level:.7f}" for code, level in enumerate(levels)]
    lines += [f"string {code} {string:.5g}" for code, string in enumerate(strings)]
    lines += [f"source {code} {ohm:.6g}" for code, ohm in enumerate(sources)]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    timings = {}
    try:
        if not (ROOT / "build/rtl/vdac_ctrl.vvp").exists():
            raise BenchError("build/rtl/vdac_ctrl.vvp is missing; run make rtl")

        # The SPICE runs are independent, so they share JOBS workers, the longest first.
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            macro = pool.submit(macro_run, folder, timings)
            ladder = pool.submit(ladder_run, folder, timings)
            step = pool.submit(step_run, folder, timings)
            string = pool.submit(string_run, folder, timings)
            loop = pool.submit(loop_run, folder, timings)
            offset = pool.submit(offset_run, folder, timings)
            shifter = pool.submit(shifter_run, folder, timings)
            try:
                figures = loop.result()
                figures.update(step.result())
                levels, resistance, figures["fine_load_ratio"] = ladder.result()
                strings = string_lags(string.result())
                figures["offset_mv"] = offset.result()
                figures["shifter_ns"] = shifter.result()
                transistor = step_times(*macro.result())
            except BenchError:
                pool.shutdown(cancel_futures=True)
                raise
        figures["input_ff"] = input_capacitance(resistance, strings, figures["lag_small_ns"])
        lags = [DISTRIBUTED_RC * (string + 1e-6 * ohm * figures["input_ff"])
                for string, ohm in zip(strings, resistance)]
        figures["string_max_ns"] = max(strings)
        figures["lag_max_ns"] = max(lags)
        figures["tap_max_kohm"] = float(resistance.max() / 1e3)
        bad = [key for key, value in figures.items()
               if not math.isfinite(value) or (value <= 0 and key != "offset_mv")]
        if bad:
            raise BenchError(f"block figures out of range: {', '.join(bad)}")
        scaled = dict(figures, input_ff=DISTRIBUTED_RC * figures["input_ff"])
        write_parameters(folder / PARAMETERS, scaled, levels, [DISTRIBUTED_RC * string for string in strings],
                         resistance)

        compile_model(folder, timings)
        events, end = stimulus.model_schedule()
        ours = step_times(*model_run(folder, "steps", events, end, 50, timings)[:2])
        crosstalk = model_crosstalk(folder, levels, timings)
        sndr_db = sine_sndr(folder, timings)
        full_scale_pct = error_pct(ours[:2], transistor[:2])
        mid_pct = error_pct(ours[2:], transistor[2:])
    except BenchError as error:
        sys.exit(f"model: {error}")

    for name, index in (("up", 0), ("down", 1), ("mid", 2)):
        print(f"settle_{name}_ns = {ours[index]:.3f}")
        print(f"transistor_{name}_ns = {transistor[index]:.3f}")
    print(f"settle_error_pct = {full_scale_pct:.2f}")
    print(f"mid_settle_error_pct = {mid_pct:.2f}")
    print(f"sndr_db = {sndr_db:.2f}")
    print(f"model_crosstalk_peak_lsb = {crosstalk[0]:.4f}")
    print(f"model_crosstalk_settled_lsb = {crosstalk[1]:.4f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print("run times: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in timings.items()),
          file=sys.stderr)


if __name__ == "__main__":
    main()
