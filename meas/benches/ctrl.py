"""Post script of the ctrl bench (both channels of vdac_ctrl in d_cosim), and the writer of its deck."""
import re
import sys
from pathlib import Path

import numpy

from meas.benches import common

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench/blocks/ctrl_cosim.sp"
RTL = ROOT / "rtl/vdac_ctrl.sv"

PERIOD_NS = 10.0
# rising CLK edges at mid-swing, as in the deck's clock source
EDGE_OFFSET_NS = 5.05
# inputs change this long ahead of the edge that samples them
SETUP_NS = 3.0
RESET_RELEASE_NS = 17.0
STOP_NS = 1210.0
CYCLES = 120

CHANNELS = ("a", "b")
CONTROLS = ("bias_en", "buf_en", "clamp", "ready")
OFF, WAKE, ON, POWER_DOWN = range(4)

# wake-up and power-down tables, in cycles from the edge that sees EN change
BUFFER_ON, CLAMP_OFF, APPLY, READY, SETTLE = 8, 18, 19, 34, 15
CLAMP_ON, BUFFER_OFF, BIAS_OFF = 8, 11, 12

# Host schedule: (cycle, input, value), each seen by that cycle's rising edge. A LOAD lasts one
# cycle. Both channels wake, A's stored code is applied while B wakes, then full-scale and
# segment-changing loads on both with trim writes among them, A powers down while B converts,
# and B converts and powers down while A is Off.
SCHEDULE = [
    (3, "load", (0, 128)),
    (4, "load", (1, 37)),
    (5, "ena", 1),
    (6, "load", (2, 255)),
    (10, "enb", 1),
    (50, "load", (0, 255)),
    (51, "load", (1, 58)),
    (52, "load", (0, 0)),
    (53, "load", (3, 31)),
    (54, "load", (0, 50)),
    (60, "load", (0, 15)),
    (61, "load", (0, 16)),
    (64, "load", (1, 60)),
    (70, "ena", 0),
    (75, "load", (1, 200)),
    (88, "load", (1, 201)),
    (92, "load", (1, 100)),
    (95, "enb", 0),
    (110, "load", (0, 99)),
]

# slack of the checks on the waveforms
WINDOW_NS = 3.0
GUARD_NS = 0.5
BREAK_NS = 4.0


class BenchError(Exception):
    pass


def edge_ns(cycle):
    return EDGE_OFFSET_NS + PERIOD_NS * cycle


def quiet_hold_cycles():
    found = re.findall(r"QuietHoldCycles\s*=\s*(\d+)\s*;", RTL.read_text())
    if len(found) != 1:
        raise BenchError(f"{RTL.name} does not set QuietHoldCycles once")
    return int(found[0])


def host_inputs():
    """The value of every host input at each cycle, from the schedule."""
    inputs = {name: [0] * CYCLES for name in ("ena", "enb", "load", "addr", "code")}
    for cycle, name, value in SCHEDULE:
        if name == "load":
            inputs["load"][cycle] = 1
            inputs["addr"][cycle], inputs["code"][cycle] = value
        else:
            for later in range(cycle, CYCLES):
                inputs[name][later] = value
    # address and code hold between loads
    for name in ("addr", "code"):
        for cycle in range(1, CYCLES):
            if not inputs["load"][cycle]:
                inputs[name][cycle] = inputs[name][cycle - 1]
    return inputs


def coarse_of(code):
    return {code // 16, code // 16 + 1}


def tap_of(code):
    fine = code % 16
    return 15 - fine if (code // 16) % 2 else fine


def reference(quiet_hold):
    """Each channel's state, controls and applied code after every edge, from the tables."""
    inputs = host_inputs()
    state = {channel: OFF for channel in CHANNELS}
    count = {channel: 0 for channel in CHANNELS}
    ready_at = {channel: READY for channel in CHANNELS}
    stored = {channel: 0 for channel in CHANNELS}
    applied = {channel: 0 for channel in CHANNELS}
    entry = {channel: (0, 1) for channel in CHANNELS}
    last_change = {channel: -100 for channel in CHANNELS}
    edges = []

    def controls(channel):
        if state[channel] == OFF:
            return {"bias_en": 0, "buf_en": 0, "clamp": 1, "ready": 0}
        if state[channel] == WAKE:
            return {"bias_en": 1, "buf_en": int(count[channel] >= BUFFER_ON),
                    "clamp": int(count[channel] < CLAMP_OFF), "ready": 0}
        if state[channel] == ON:
            return {"bias_en": 1, "buf_en": 1, "clamp": 0, "ready": 1}
        buffer, clamp = entry[channel]
        return {"bias_en": int(count[channel] < BIAS_OFF), "buf_en": int(buffer and count[channel] < BUFFER_OFF),
                "clamp": int(clamp or count[channel] >= CLAMP_ON), "ready": 0}

    for cycle in range(CYCLES):
        step = {}
        for index, channel in enumerate(CHANNELS):
            enable = inputs["en" + channel][cycle]
            taken = inputs["load"][cycle] and inputs["addr"][cycle] == index
            code = inputs["code"][cycle]
            new = applied[channel]
            if state[channel] == OFF:
                if enable:
                    state[channel], count[channel] = WAKE, 0
            elif state[channel] in (WAKE, ON) and not enable:
                control = controls(channel)
                entry[channel] = (control["buf_en"], control["clamp"])
                state[channel], count[channel], new = POWER_DOWN, 0, 0
            elif state[channel] == WAKE:
                count[channel] += 1
                if count[channel] >= APPLY and taken:
                    new, ready_at[channel] = code, count[channel] + SETTLE
                elif count[channel] == APPLY:
                    new, ready_at[channel] = stored[channel], READY
                elif count[channel] > APPLY and count[channel] == ready_at[channel]:
                    state[channel] = ON
            elif state[channel] == ON:
                if taken:
                    new = code
            else:
                count[channel] += 1
                if count[channel] == BIAS_OFF:
                    state[channel] = OFF
            step[channel] = new
        if inputs["load"][cycle] and inputs["addr"][cycle] < 2:
            stored[CHANNELS[inputs["addr"][cycle]]] = inputs["code"][cycle]

        record = {}
        for channel in CHANNELS:
            change = coarse_of(step[channel]) != coarse_of(applied[channel])
            if change:
                last_change[channel] = cycle
            record[channel] = {"state": state[channel], "before": applied[channel], "code": step[channel],
                               "coarse_change": change, **controls(channel)}
            applied[channel] = step[channel]
        for channel, other in zip(CHANNELS, reversed(CHANNELS)):
            record[channel]["tap_open"] = record[channel]["coarse_change"] or (
                state[channel] != OFF and cycle - last_change[other] < quiet_hold)
        edges.append(record)
    return edges


def digital(wave, name, mid):
    return common.vector(wave, f"v({name})") > mid


def transitions(time, high):
    """Times at which a thresholded waveform changes, with the new level."""
    where = numpy.nonzero(high[1:] != high[:-1])[0]
    return [(float(time[index + 1]), bool(high[index + 1])) for index in where]


def measure(wave, quiet_hold):
    time = common.vector(wave, "time")
    mid = float(common.vector(wave, "v(vddd)").max()) / 2
    edges = reference(quiet_hold)
    figures = {"sequence_errors": 0, "bbm_errors": 0, "stray_enables": 0, "off_edges": 0, "tap_misses": 0}
    reports = []

    def fault(figure, text):
        figures[figure] += 1
        reports.append(f"{figure}: {text}")

    def sample(high, at_ns):
        return bool(high[min(int(numpy.searchsorted(time, at_ns)), len(time) - 1)])

    coarse = {c: [digital(wave, f"sel_c_{c}{index}", mid) for index in range(17)] for c in CHANNELS}
    taps = {c: [digital(wave, f"sel_f_{c}{index}", mid) for index in range(16)] for c in CHANNELS}
    closed_at = edge_ns(1) + PERIOD_NS / 2 + 1.0

    for channel in CHANNELS:
        # controls: every change on its edge, and no other
        for name in CONTROLS:
            seen = transitions(time, digital(wave, f"{name}_{channel}", mid))
            expected = []
            previous = {"bias_en": 0, "buf_en": 0, "clamp": 1, "ready": 0}[name]
            for cycle, record in enumerate(edges):
                if record[channel][name] != previous:
                    expected.append((edge_ns(cycle), bool(record[channel][name])))
                previous = record[channel][name]
            for at, level in expected:
                match = [t for t, new in seen if new == level and at - GUARD_NS <= t <= at + WINDOW_NS]
                if len(match) != 1:
                    fault("sequence_errors", f"{name}_{channel} {'rise' if level else 'fall'} at the "
                          f"{(at - EDGE_OFFSET_NS) / PERIOD_NS:.0f}th edge seen {len(match)} times")
            for t, level in seen:
                if t > closed_at and not any(abs(t - at - 1.0) <= 2.0 for at, _ in expected):
                    fault("sequence_errors", f"{name}_{channel} moved at {t:.2f} ns on no table edge")

        # switch enables in the second half of every cycle, after the falling edge
        for cycle, record in enumerate(edges[2:], start=2):
            at = edge_ns(cycle) + 0.75 * PERIOD_NS
            ends = {index for index in range(17) if sample(coarse[channel][index], at)}
            if ends != coarse_of(record[channel]["code"]):
                fault("sequence_errors", f"sel_c_{channel} {sorted(ends)} after the {cycle}th edge, "
                      f"expected code {record[channel]['code']}")

        # enables that neither the old nor the new code of an edge selects
        for index in range(17):
            for cycle, record in enumerate(edges[2:], start=2):
                allowed = coarse_of(record[channel]["code"]) | coarse_of(record[channel]["before"])
                if index not in allowed and (sample(coarse[channel][index], edge_ns(cycle) + 1.0)
                                             or sample(coarse[channel][index], edge_ns(cycle) + 9.0)):
                    fault("stray_enables", f"sel_c_{channel}{index} high after the {cycle}th edge")
                    break
        for index in range(16):
            for cycle, record in enumerate(edges[2:], start=2):
                allowed = {tap_of(record[channel]["code"]), tap_of(record[channel]["before"])}
                if index not in allowed and (sample(taps[channel][index], edge_ns(cycle) + 1.0)
                                             or sample(taps[channel][index], edge_ns(cycle) + 9.0)):
                    fault("stray_enables", f"sel_f_{channel}{index} high after the {cycle}th edge")
                    break

        # break-before-make, and the first close on the first falling edge after reset
        moves = sorted((t, level) for high in coarse[channel] + taps[channel] for t, level in transitions(time, high))
        first = [t for t, level in moves if level]
        if not first or abs(first[0] - (edge_ns(1) + PERIOD_NS / 2)) > 1.0:
            fault("bbm_errors", f"channel {channel}'s first close at {first[0] if first else 'never'} ns")
        for t, level in moves:
            if level and t > closed_at:
                opened = [u for u, other in moves if not other and t - BREAK_NS < u <= t]
                if opened:
                    fault("bbm_errors", f"channel {channel}: an enable rose {t - max(opened):.2f} ns after one fell")

        # no enable edge while Off, the edge that enters Off excepted
        for t, _ in moves:
            if t <= closed_at:
                continue
            cycle = int((t - EDGE_OFFSET_NS + GUARD_NS) // PERIOD_NS)
            if 1 <= cycle < len(edges) and edges[cycle][channel]["state"] == OFF \
                    and edges[cycle - 1][channel]["state"] == OFF:
                fault("off_edges", f"channel {channel}: enable edge at {t:.2f} ns while Off")

    # Tap holds. On every coarse change every tap that is not Off opens. The changing channel's
    # closes on the next edge, the other's on the edge QuietHoldCycles after the change and at
    # least a full cycle after the new end switches.
    changes = 0
    for cycle, record in enumerate(edges):
        for channel, other in zip(CHANNELS, reversed(CHANNELS)):
            if not record[channel]["coarse_change"]:
                continue
            changes += 1
            at = edge_ns(cycle)
            new_ends = [t for index in coarse_of(record[channel]["code"])
                        for t, level in transitions(time, coarse[channel][index]) if level and at < t < at + PERIOD_NS]
            switched = max(new_ends) if new_ends else at + PERIOD_NS / 2
            for holder, hold in ((channel, 1), (other, quiet_hold)):
                if edges[cycle][holder]["state"] == OFF:
                    continue
                lower = int(numpy.searchsorted(time, at + 0.8))
                upper = int(numpy.searchsorted(time, at + hold * PERIOD_NS - GUARD_NS))
                if any(high[lower:upper].any() for high in taps[holder]):
                    fault("tap_misses", f"a tap of channel {holder} closed within {hold} cycles of channel "
                          f"{channel}'s coarse change at the {cycle}th edge")
                if holder == other:
                    closing = [t for high in taps[holder] for t, level in transitions(time, high)
                               if level and at < t < at + (hold + 1) * PERIOD_NS]
                    if closing and min(closing) - switched < PERIOD_NS - GUARD_NS:
                        fault("tap_misses", f"channel {holder}'s tap closed {min(closing) - switched:.2f} ns "
                              f"after channel {channel}'s new end switches")

    # coarse changes seen on the waveforms against the schedule's
    seen = 0
    for cycle in range(2, len(edges)):
        for channel in CHANNELS:
            before = [sample(high, edge_ns(cycle) - GUARD_NS) for high in coarse[channel]]
            during = [sample(high, edge_ns(cycle) + 4.0) for high in coarse[channel]]
            seen += any(b and not d for b, d in zip(before, during))
    if seen != changes:
        fault("tap_misses", f"{seen} coarse changes on the waveforms, {changes} in the schedule")
    return figures, reports, changes


def pwl(levels, vddd="{vddd}"):
    """PWL points of one input from its level at each cycle, changing SETUP_NS ahead of the edge."""
    points = ["0 0"]
    previous = 0
    for cycle, level in enumerate(levels):
        if level != previous:
            at = edge_ns(cycle) - SETUP_NS
            points.append(f"{at - 0.05:.2f}n {vddd if previous else 0} {at + 0.05:.2f}n {vddd if level else 0}")
            previous = level
    return " ".join(points)


def deck_text():
    inputs = host_inputs()
    bits = {"ena": inputs["ena"], "enb": inputs["enb"], "load": inputs["load"]}
    for bit in range(2):
        bits[f"addr{bit}"] = [(value >> bit) & 1 for value in inputs["addr"]]
    for bit in range(8):
        bits[f"code{bit}"] = [(value >> bit) & 1 for value in inputs["code"]]
    outputs = [f"{name}_{channel}{index}" for channel in CHANNELS
               for name, count in (("sel_c", 17), ("sel_f", 16)) for index in range(count)]
    outputs += [f"{name}_{channel}" for channel in CHANNELS for name in CONTROLS]
    ports = ["clk", "rst_n", "ena", "enb", "load", "addr0", "addr1"] + [f"code{bit}" for bit in range(8)]
    for channel in CHANNELS:
        ports += [f"sel_c_{channel}{index}" for index in range(17)] + [f"sel_f_{channel}{index}" for index in range(16)]
        ports += [f"{name}_{channel}" for name in CONTROLS]
    ports = [port.replace("ready_a", "readya").replace("ready_b", "readyb") for port in ports]

    lines = [
        "* vdac_ctrl alone in d_cosim, both channels, with kit buffers on every output",
        "* Written by python3 -m meas.benches.ctrl --deck from the schedule in meas/benches/ctrl.py.",
        ".include $ROOT/bench/vdac_ctrl_cosim.inc",
        "",
        "vddd vddd 0 {vddd}",
        "",
        "* clock, 100 MHz, rising edges at 5.05 ns + k x 10 ns",
        "vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)",
        "rclk clk_src clk 50",
        "",
        "* reset released between a rising and a falling edge, as the host does",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS - 0.05:.2f}n 0 {RESET_RELEASE_NS + 0.05:.2f}n {{vddd}})",
        "rrst rst_src rst_n 50",
        "",
        "* host inputs",
    ]
    for name, levels in bits.items():
        lines.append(f"v{name} {name}_src 0 pwl({pwl(levels)})")
        lines.append(f"r{name} {name}_src {name} 50")
    lines += ["", "xctrl " + " ".join(ports[:12])]
    for start in range(12, len(ports), 10):
        lines.append("+ " + " ".join(ports[start:start + 10]))
    lines.append("+ vddd 0 vdac_ctrl_dig")
    lines += ["", "* level-shifter input load"]
    for node in outputs:
        node = node.replace("ready_a", "readya").replace("ready_b", "readyb")
        lines.append(f"cl_{node} {node} 0 20f")
    saved = ["vddd", "clk"] + [node.replace("ready_a", "readya").replace("ready_b", "readyb") for node in outputs]
    lines += ["", ".control", "set filetype=binary"]
    for start in range(0, len(saved), 12):
        lines.append("save " + " ".join(f"v({node})" for node in saved[start:start + 12]))
    lines += [f"tran 0.1n {STOP_NS:.0f}n 0 0.5n", "write ctrl.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    if sys.argv[1:] == ["--deck"]:
        DECK.write_text(deck_text())
        return
    try:
        wave = common.waveforms("ctrl")
        for channel in CHANNELS:
            wave[f"v(ready_{channel})"] = common.vector(wave, f"v(ready{channel})")
        figures, reports, changes = measure(wave, quiet_hold_cycles())
    except (BenchError, ValueError, OSError) as problem:
        sys.exit(f"ctrl: {problem}")
    for line in reports[:20]:
        print(line)
    if len(reports) > 20:
        print(f"... and {len(reports) - 20} more")
    print(f"coarse_changes = {changes}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
