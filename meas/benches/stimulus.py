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
INPUTS = ["rst_n", "en", "load"] + [f"code{bit}" for bit in range(8)]


def edge_ns(cycle):
    """Time of the rising CLK edge (mid-swing) that samples the inputs set at `cycle`."""
    return cycle * PERIOD_NS + CLOCK_DELAY_NS + EDGE_NS / 2


def change_ns(cycle):
    return cycle * PERIOD_NS


def load(cycle, code):
    """A one-cycle LOAD pulse with its code."""
    return [(cycle, {"load": 1, "code": code}), (cycle + 1, {"load": 0})]


def _power_up(code, en_cycle):
    return [(0, {"rst_n": 0, "en": 0, "load": 0, "code": 0}), (2, {"rst_n": 1})] + load(3, code) + [(en_cycle, {"en": 1})]


# function: wake, eight codes, power-down from a high code, wake with a load inside it, one more code
FUNCTION_CODES = [0, 255, 128, 127, 15, 16, 1, 240]
FUNCTION_HOLD = 40
FUNCTION_FIRST = 45
FUNCTION_PDOWN = FUNCTION_FIRST + FUNCTION_HOLD * len(FUNCTION_CODES)
FUNCTION_WAKE2 = FUNCTION_PDOWN + 25
FUNCTION_LATE = [(FUNCTION_WAKE2 + 25, 200), (FUNCTION_WAKE2 + 25 + FUNCTION_HOLD, 64)]
FUNCTION_END = FUNCTION_LATE[-1][0] + FUNCTION_HOLD


def function_schedule():
    events = _power_up(0, 5)
    for index, code in enumerate(FUNCTION_CODES):
        events += load(FUNCTION_FIRST + FUNCTION_HOLD * index, code)
    events += [(FUNCTION_PDOWN, {"en": 0}), (FUNCTION_WAKE2, {"en": 1})]
    for cycle, code in FUNCTION_LATE:
        events += load(cycle, code)
    return events, FUNCTION_END


def function_samples():
    """(code, sampling time in ns) at the end of each hold, 5 ns before the next load."""
    loads = [(FUNCTION_FIRST + FUNCTION_HOLD * index, code) for index, code in enumerate(FUNCTION_CODES)]
    ends = [cycle for cycle, _ in loads[1:]] + [FUNCTION_PDOWN]
    samples = [(code, change_ns(end) - 5) for (_, code), end in zip(loads, ends)]
    late_ends = [cycle for cycle, _ in FUNCTION_LATE[1:]] + [FUNCTION_END]
    samples += [(code, change_ns(end) - 5) for (_, code), end in zip(FUNCTION_LATE, late_ends)]
    return samples


# settle: wake at code 0, then 0 to 255 and back, each held 200 ns
SETTLE_UP = 50
SETTLE_DOWN = 70
SETTLE_END = 90

# Then steps that change segment in mid-string, as (code, cycles held), from code 0 at SETTLE_END.
# Coarse node i has a Thevenin resistance of Rc i (16 - i) / 16, largest in mid-string, and taps 7
# and 8 see the most of the fine string. 0 to 136 and 255 to 120 come from the rails onto those
# taps, moving both end buses, and give the mid-string settling figures. A change to the next
# segment keeps one bus on the shared node and moves the other by two nodes. The moving bus's
# charge lands on its new node and drags the shared node with it, and a tap next to the bus that
# stays takes that kick with no step of its own to hide it, so one-LSB steps show the most wrong
# way. EB moves down (136 to 127) and up (127 to 128), EA up (128 to 144) and down (144 to 143),
# and 143 to 255 leaves the middle again. Back-to-back loads are left to the controller's benches.
# Each step costs the simulator about as much as 170 ns of hold, so the set is kept this small.
# Each hold leaves the post script's 20 ns window after the slowest settling allowed there (the
# 100 ns row for 0 to 136 and 255 to 120, about 40 ns at slow_hot for the others).
SETTLE_MIDDLE = [(136, 13), (127, 7), (128, 7), (144, 7), (143, 7), (255, 8), (120, 13)]
SETTLE_MID_UP = (0, 136)
SETTLE_MID_DOWN = (255, 120)


def settle_steps():
    """(code before, code after, load cycle, end cycle) of each step of the settle bench, full scale first."""
    steps = [(0, 255, SETTLE_UP, SETTLE_DOWN), (255, 0, SETTLE_DOWN, SETTLE_END)]
    code, cycle = 0, SETTLE_END
    for target, hold in SETTLE_MIDDLE:
        steps.append((code, target, cycle, cycle + hold))
        code, cycle = target, cycle + hold
    return steps


def settle_schedule():
    events = _power_up(0, 5)
    for _, code, cycle, _ in settle_steps():
        events += load(cycle, code)
    return events, settle_steps()[-1][3]


# wake: code 128 stored while powered down, then EN rises
WAKE_EN = 10
WAKE_END = 110


def wake_schedule():
    return _power_up(128, WAKE_EN), WAKE_END


# pdown: awake at code 255, then the full power-down sequence with the clock running
PDOWN_EN_LOW = 50
PDOWN_END = 100
PDOWN_WINDOW = (80, 100)


def pdown_schedule():
    return _power_up(255, 5) + [(PDOWN_EN_LOW, {"en": 0})], PDOWN_END


# power: awake at mid-scale
POWER_END = 80
POWER_WINDOW = (50, 80)


def power_schedule():
    return _power_up(128, 5), POWER_END


# power, logic alone: the gate-level controller runs at about 4 s of CPU per ns, so it is
# simulated only into the first cycles of wake-up, where its counter toggles as well as its clock
POWER_LOGIC_END = 11
POWER_LOGIC_WINDOW = (7, 11)


def power_logic_schedule():
    return _power_up(128, 5), POWER_LOGIC_END


SCHEDULES = {"function": function_schedule, "settle": settle_schedule, "wake": wake_schedule,
             "pdown": pdown_schedule, "power": power_schedule, "power_logic": power_logic_schedule}
DECKS = ["function", "settle", "wake", "pdown"]


def levels(events):
    """Each input's list of (cycle, level) from a schedule of events."""
    state = {}
    steps = {name: [] for name in INPUTS}
    for cycle, change in sorted(events, key=lambda event: event[0]):
        for key, value in change.items():
            names = {f"code{bit}": (value >> bit) & 1 for bit in range(8)} if key == "code" else {key: value}
            for name, level in names.items():
                if state.get(name) != level:
                    state[name] = level
                    steps[name].append((cycle, level))
    return steps


def pwl_include(name):
    events, end = SCHEDULES[name]()
    lines = [f"* host stimulus of bench {name}, written by meas/benches/stimulus.py",
             f".param tstop_ns={end * PERIOD_NS:g}",
             f"vclk clk_src 0 pulse(0 {{vddd}} {CLOCK_DELAY_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             f"rclk clk_src clk {SOURCE_OHM}"]
    for signal, steps in levels(events).items():
        points = []
        for cycle, level in steps:
            start = change_ns(cycle)
            before = points[-1][1] if points else level
            if points or start > 0:
                points.append((start, before))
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


# model: wake at code 0, full-scale up and down, then a step onto the string's middle, where the
# tap bus sees the most resistance
MODEL_UP = 50
MODEL_DOWN = 80
MODEL_MID = 110
MODEL_MID_CODE = 136
MODEL_END = 140


def model_schedule():
    steps = load(MODEL_UP, 255) + load(MODEL_DOWN, 0) + load(MODEL_MID, MODEL_MID_CODE)
    return _power_up(0, 5) + steps, MODEL_END


SCHEDULES["model"] = model_schedule
DECKS.append("model")


if __name__ == "__main__":
    main()
