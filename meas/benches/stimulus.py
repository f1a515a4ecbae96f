"""Host stimulus of the whole-macro benches, and the PWL include files made from it.

The host changes its inputs at the start of each 10 ns cycle, half a cycle ahead of the
rising CLK edge that samples them. Run `python3 -m meas.benches.stimulus` to rewrite
bench/stim/*.inc after a schedule changes.
"""
from pathlib import Path

PERIOD_NS = 10.0
CLOCK_DELAY_NS = 5.0
EDGE_NS = 0.1
SOURCE_OHM = 50
CHANNELS = ("a", "b")
INPUTS = ["rst_n", "ena", "enb", "load", "addr0", "addr1"] + [f"code{bit}" for bit in range(8)]


def edge_ns(cycle):
    """Time of the rising CLK edge (mid-swing) that samples the inputs set at `cycle`."""
    return cycle * PERIOD_NS + CLOCK_DELAY_NS + EDGE_NS / 2


def change_ns(cycle):
    return cycle * PERIOD_NS


def switch_ns(cycle):
    """Time of the falling CLK edge (mid-swing) on which the switches picked at `cycle` close."""
    return (cycle + 1) * PERIOD_NS + EDGE_NS / 2


def load(cycle, code, channel="a"):
    """A one-cycle LOAD pulse writing `code` into one channel's register."""
    return [(cycle, {"load": 1, "addr": CHANNELS.index(channel), "code": code}), (cycle + 1, {"load": 0})]


def loads(cycle, code_a, code_b):
    """Back-to-back loads, channel A at `cycle` and channel B one cycle later."""
    return load(cycle, code_a, "a") + load(cycle + 1, code_b, "b")


def enable(cycle, level, channels="ab"):
    return [(cycle, {f"en{channel}": level for channel in channels})]


def power_up(code_a, code_b, en_cycle, channels="ab"):
    """Reset, both registers written, then EN of `channels` at `en_cycle` (5 or later)."""
    events = [(0, {"rst_n": 0, "ena": 0, "enb": 0, "load": 0, "addr": 0, "code": 0}), (2, {"rst_n": 1})]
    return events + loads(3, code_a, code_b) + enable(en_cycle, 1, channels)


# Sequence points, in cycles from the edge that sees EN change
APPLY_CYCLE = 19
READY_CYCLE = 34
OFF_CYCLE = 12


# function: both channels convert their own code lists, loaded back to back, then both power
# down, wake on their last codes and take two more codes each. The first codes are the stored
# ones, applied by the wake-up.
FUNCTION_CODES = {"a": [0, 255, 128, 127, 15, 16, 1, 240], "b": [255, 0, 127, 128, 16, 15, 240, 1]}
FUNCTION_LATE = {"a": [200, 64], "b": [64, 200]}
FUNCTION_EN = 5
FUNCTION_HOLD = 14
FUNCTION_FIRST = FUNCTION_EN + APPLY_CYCLE + 16
FUNCTION_PDOWN = FUNCTION_FIRST + FUNCTION_HOLD * (len(FUNCTION_CODES["a"]) - 1)
FUNCTION_WAKE2 = FUNCTION_PDOWN + OFF_CYCLE + 4
# the first late load comes after the stored code is applied and before READY
FUNCTION_LATE_FIRST = FUNCTION_WAKE2 + APPLY_CYCLE + 5
FUNCTION_END = FUNCTION_LATE_FIRST + FUNCTION_HOLD * len(FUNCTION_LATE["a"])


def function_holds():
    """(code of A, code of B, first cycle, end cycle) of each hold whose end is sampled."""
    holds = []
    codes = list(zip(FUNCTION_CODES["a"], FUNCTION_CODES["b"]))
    for index, (code_a, code_b) in enumerate(codes):
        start = FUNCTION_EN + APPLY_CYCLE if index == 0 else FUNCTION_FIRST + FUNCTION_HOLD * (index - 1)
        holds.append((code_a, code_b, start, FUNCTION_FIRST + FUNCTION_HOLD * index))
    for index, (code_a, code_b) in enumerate(zip(FUNCTION_LATE["a"], FUNCTION_LATE["b"])):
        start = FUNCTION_LATE_FIRST + FUNCTION_HOLD * index
        holds.append((code_a, code_b, start, start + FUNCTION_HOLD))
    return holds


def function_schedule():
    events = power_up(FUNCTION_CODES["a"][0], FUNCTION_CODES["b"][0], FUNCTION_EN)
    for code_a, code_b, start, _ in function_holds()[1:]:
        events += loads(start, code_a, code_b)
    events += enable(FUNCTION_PDOWN, 0) + enable(FUNCTION_WAKE2, 1)
    return events, FUNCTION_END


# settle: each channel in turn makes the full-scale steps and the mid-string set while the other
# holds mid-scale.
#
# Coarse node i has a Thevenin resistance of Rc i (16 - i) / 16, largest in mid-string, and taps 7
# and 8 see the most of the fine string. 0 to 136 and 255 to 120 come from the rails onto those
# taps, moving both end buses, and give the mid-string settling figures. A change to the next
# segment keeps one bus on the shared node and moves the other by two nodes. The moving bus's
# charge lands on its new node and drags the shared node with it, and a tap next to the bus that
# stays takes that kick with no step of its own to hide it, so one-LSB steps show the most wrong
# way. EB moves down (136 to 127) and up (127 to 128), EA up (128 to 144) and down (144 to 143),
# and 143 to 255 leaves the middle again.
#
# Steps that are timed hold 13 cycles, which leaves the post script's 20 ns window after the
# 100 ns row. The one-LSB steps are read for their wrong-way excursion alone and settle in about
# 40 ns at slow_hot.
SETTLE_STEPS = [(255, 13), (0, 13), (136, 13), (127, 7), (128, 7), (144, 7), (143, 7), (255, 8), (120, 13)]
SETTLE_FULL_UP = (0, 255)
SETTLE_FULL_DOWN = (255, 0)
SETTLE_MID_UP = (0, 136)
SETTLE_MID_DOWN = (255, 120)
SETTLE_QUIET = 128
SETTLE_EN = 5
SETTLE_FIRST = SETTLE_EN + APPLY_CYCLE + 12
# between the roles the mover goes to mid-scale and the other channel to code 0
SETTLE_SWAP_HOLD = 12


def _role_steps(code, cycle, plan):
    steps = []
    for target, hold in plan:
        steps.append((code, target, cycle, cycle + hold))
        code, cycle = target, cycle + hold
    return steps


def settle_roles():
    """{moving channel: [(code before, code after, load cycle, end cycle), ...]} in run order."""
    steps_a = _role_steps(0, SETTLE_FIRST, SETTLE_STEPS)
    swap = steps_a[-1][3]
    steps_b = _role_steps(0, swap + SETTLE_SWAP_HOLD, SETTLE_STEPS)
    return {"a": steps_a, "b": steps_b}


def settle_steps():
    """Every step of the settle bench, channel A's first."""
    roles = settle_roles()
    return roles["a"] + roles["b"]


def settle_schedule():
    roles = settle_roles()
    events = power_up(0, SETTLE_QUIET, SETTLE_EN)
    events += [event for _, code, cycle, _ in roles["a"] for event in load(cycle, code, "a")]
    events += loads(roles["a"][-1][3], SETTLE_QUIET, 0)
    events += [event for _, code, cycle, _ in roles["b"] for event in load(cycle, code, "b")]
    return events, roles["b"][-1][3]


# crosstalk: first each channel's wake-up and power-down while the other holds code 8 in the
# lowest segment, where a move of VREFL passes almost whole; then each channel in turn steps while
# the other holds mid-scale.
#
# Both channels wake, A on code 8 and B on 255. B powers down from 255 and wakes again, then the
# two swap codes and A does the same. Power-down starts with a full-scale step to code zero, the
# stored code at wake is another. Each window runs from the EN edge until the step applied at
# wake or the bias turned off at power-down has settled.
CROSSTALK_HOLD_CODE = 8
CROSSTALK_WAKE_CODE = 255
CROSSTALK_EN = 5
CROSSTALK_PDOWN_WINDOW = OFF_CYCLE + 6
CROSSTALK_WAKE_WINDOW = APPLY_CYCLE + 9
CROSSTALK_SWAP_HOLD = 12
CROSSTALK_QUIET = 128
# Steps of the moving channel: full scale both ways, onto the quiet channel's segment (8) from below
# and above, off it to each side, and a tap change inside it. While both channels sit on one
# segment, the moving buffer's input current flows into the shared coarse nodes until it has
# settled, so a step onto a mid-string tap is held as long as in the settle bench.
CROSSTALK_HOLD = 8
CROSSTALK_MID_HOLD = 13
CROSSTALK_MOVES = {"a": [0, 255, 136, 127, 144, 129, 128], "b": [0, 255, 0, 136, 127, 144, 129, 128]}


def _crosstalk_hold(code):
    return CROSSTALK_MID_HOLD if code % 16 in (7, 8) else CROSSTALK_HOLD


def crosstalk_modes():
    """[(changing channel, "wake" or "pdown", EN cycle, end cycle), ...] in run order."""
    first = CROSSTALK_EN + APPLY_CYCLE + 12
    modes = []
    cycle = first
    for channel in ("b", "a"):
        modes.append((channel, "pdown", cycle, cycle + CROSSTALK_PDOWN_WINDOW))
        cycle += CROSSTALK_PDOWN_WINDOW
        modes.append((channel, "wake", cycle, cycle + CROSSTALK_WAKE_WINDOW))
        cycle += CROSSTALK_WAKE_WINDOW + CROSSTALK_SWAP_HOLD
    return modes


def crosstalk_steps():
    """{moving channel: [(code before, code after, load cycle, end cycle), ...]} in run order."""
    modes = crosstalk_modes()
    cycle = modes[-1][3] + CROSSTALK_SWAP_HOLD
    steps = {}
    code = {"a": CROSSTALK_WAKE_CODE, "b": CROSSTALK_QUIET}
    for channel in CHANNELS:
        plan = [(target, _crosstalk_hold(target)) for target in CROSSTALK_MOVES[channel]]
        steps[channel] = _role_steps(code[channel], cycle, plan)
        cycle = steps[channel][-1][3]
    return steps


def crosstalk_schedule():
    modes = crosstalk_modes()
    events = power_up(CROSSTALK_HOLD_CODE, CROSSTALK_WAKE_CODE, CROSSTALK_EN)
    for channel, mode, start, _ in modes:
        events += enable(start, 0 if mode == "pdown" else 1, channel)
    # swap: A to the wake code and B to the holding code, between B's wake and A's power-down
    events += loads(modes[1][3], CROSSTALK_WAKE_CODE, CROSSTALK_HOLD_CODE)
    # the quiet channel to mid-scale ahead of the steps
    events += load(modes[-1][3], CROSSTALK_QUIET, "b")
    steps = crosstalk_steps()
    for channel in CHANNELS:
        events += [event for _, code, cycle, _ in steps[channel] for event in load(cycle, code, channel)]
    return events, steps["b"][-1][3]


# wake: code 128 stored in both channels while powered down, then both ENs rise together
WAKE_EN = 6
WAKE_END = WAKE_EN + READY_CYCLE + 6


def wake_schedule():
    return power_up(128, 128, WAKE_EN), WAKE_END


# pdown: both channels awake at code 255, then both power down on one edge with the clock running
PDOWN_EN_LOW = 32
PDOWN_WINDOW = (PDOWN_EN_LOW + 25, PDOWN_EN_LOW + 40)
PDOWN_END = PDOWN_WINDOW[1]


def pdown_schedule():
    return power_up(255, 255, 5) + enable(PDOWN_EN_LOW, 0), PDOWN_END


# reset: RST_N falls between clock edges, 2.5 ns after a rising edge, first with A at 255 and B
# at 128, then with the codes swapped. The host releases it at the start of a cycle, and the
# controller, with both ENs still high, wakes on the codes written after the release.
RESET_CODES = [(255, 128), (128, 255)]
RESET_EN = 5
RESET_FIRST = RESET_EN + APPLY_CYCLE + 12
RESET_LOW = 8
RESET_OFFSET = 0.75
RESET_PERIOD = RESET_LOW + APPLY_CYCLE + 12


def reset_times():
    """(code of A, code of B, cycle at which RST_N falls, with its fraction, end cycle) of each reset."""
    return [(code_a, code_b, RESET_FIRST + RESET_PERIOD * index + RESET_OFFSET,
             RESET_FIRST + RESET_PERIOD * index + RESET_LOW)
            for index, (code_a, code_b) in enumerate(RESET_CODES)]


def reset_schedule():
    first_a, first_b = RESET_CODES[0]
    events = power_up(first_a, first_b, RESET_EN)
    resets = reset_times()
    for index, (_, _, fall, release) in enumerate(resets):
        events += [(fall, {"rst_n": 0}), (release, {"rst_n": 1})]
        if index + 1 < len(resets):
            code_a, code_b, _, _ = resets[index + 1]
            events += loads(release + 1, code_a, code_b)
    return events, resets[-1][3]


# power: both channels awake at mid-scale
POWER_END = 80
POWER_WINDOW = (50, 80)


def power_schedule():
    return power_up(128, 128, 5), POWER_END


# power, logic alone: the gate-level controller runs at about 4 s of CPU per ns, so it is
# simulated only into the first cycles of wake-up, where its counter toggles as well as its clock
POWER_LOGIC_END = 11
POWER_LOGIC_WINDOW = (7, 11)


def power_logic_schedule():
    return power_up(128, 128, 5), POWER_LOGIC_END


# model: channel A alone wakes at code 0, steps full scale up and down, then onto the string's
# middle, where the tap bus sees the most resistance. Channel B stays off on code zero's switches.
MODEL_UP = 50
MODEL_DOWN = MODEL_UP + 12
MODEL_MID = MODEL_DOWN + 12
MODEL_MID_CODE = 136
MODEL_END = MODEL_MID + 13


def model_schedule():
    steps = load(MODEL_UP, 255) + load(MODEL_DOWN, 0) + load(MODEL_MID, MODEL_MID_CODE)
    return power_up(0, 0, 5, channels="a") + steps, MODEL_END


SCHEDULES = {"function": function_schedule, "settle": settle_schedule, "crosstalk": crosstalk_schedule,
             "wake": wake_schedule, "pdown": pdown_schedule, "reset": reset_schedule, "power": power_schedule,
             "power_logic": power_logic_schedule, "model": model_schedule}
DECKS = ["function", "settle", "crosstalk", "wake", "pdown", "reset", "model"]


def _inputs(key, value):
    """The input pins that one event key sets."""
    if key == "code":
        return {f"code{bit}": (value >> bit) & 1 for bit in range(8)}
    if key == "addr":
        return {f"addr{bit}": (value >> bit) & 1 for bit in range(2)}
    if key in INPUTS:
        return {key: value}
    raise ValueError(f"unknown host input {key!r}")


def levels(events):
    """Each input's list of (cycle, level) from a schedule of events.

    Events at one cycle are merged: a LOAD pulse that starts there wins over one that ends
    there, and any other input set to two levels at one cycle is refused.
    """
    merged = {}
    for cycle, change in events:
        pins = merged.setdefault(cycle, {})
        for key, value in change.items():
            for name, level in _inputs(key, value).items():
                if name == "load":
                    pins[name] = max(pins.get(name, 0), level)
                elif pins.setdefault(name, level) != level:
                    raise ValueError(f"{name} set to both levels at cycle {cycle:g}")
    state = {}
    steps = {name: [] for name in INPUTS}
    for cycle in sorted(merged):
        for name, level in merged[cycle].items():
            if state.get(name) != level:
                state[name] = level
                steps[name].append((cycle, level))
    return steps


def pwl_include(name):
    events, end = SCHEDULES[name]()
    return pwl_text(events, end, name)


def pwl_text(events, end, name):
    """Sources of the host inputs, each through SOURCE_OHM, for a schedule of events."""
    lines = [f"* host stimulus of bench {name}, written by meas/benches/stimulus.py",
             f".param tstop_ns={end * PERIOD_NS:g}",
             f"vclk clk_src 0 pulse(0 {{vddd}} {CLOCK_DELAY_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             f"rclk clk_src clk {SOURCE_OHM}"]
    for signal, steps in levels(events).items():
        if not steps or steps[0][0] > 0:
            raise ValueError(f"bench {name} leaves {signal} unset at time zero")
        points = []
        for cycle, level in steps:
            start = change_ns(cycle)
            if points:
                points.append((start, points[-1][1]))
                points.append((start + EDGE_NS, level))
            else:
                points.append((0.0, level))
        text = " ".join(f"{time:g}n {{{level}*vddd}}" for time, level in points)
        lines += [f"v{signal} {signal}_src 0 pwl({text})", f"r{signal} {signal}_src {signal} {SOURCE_OHM}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parents[2] / "bench" / "stim"
    folder.mkdir(exist_ok=True)
    for name in DECKS:
        (folder / f"{name}.inc").write_text(pwl_include(name))


if __name__ == "__main__":
    main()
