"""Post script of the crosstalk bench: one channel's output while the other steps, wakes and powers down."""
import math

import numpy

from meas import settling
from meas.benches import common, stimulus

# settled levels are averaged over the last 20 ns before an event and before the end of its window
SETTLED_NS = 20.0
# the quiet channel's tap must stay open until the coarse nodes are back within this band
RECOVERY_BAND_LSB = 0.25
COARSE_NODES = ["c6", "c7", "c8", "c9", "c10"]


def excursion_lsb(time, out, start_ns, stop_ns):
    """(largest distance from the level settled before start_ns, change of the settled level), in LSB.

    The settled levels are taken over SETTLED_NS before start_ns and before stop_ns.
    """
    time, out = settling.record(time, out)
    # the simulator may stop a rounding step short of its final time
    if not time[0] <= start_ns - SETTLED_NS < start_ns + SETTLED_NS <= stop_ns <= time[-1] + 1e-3:
        raise ValueError(f"the window {start_ns:g} to {stop_ns:g} ns is not inside the record")
    before = common.mean_over(time, out, start_ns - SETTLED_NS, start_ns)
    after = common.mean_over(time, out, stop_ns - SETTLED_NS, stop_ns)
    inside = (time >= start_ns) & (time <= stop_ns)
    peak = numpy.abs(out[inside] - before).max()
    return float(peak / common.LSB_V), float(abs(after - before) / common.LSB_V)


def recovery_ns(time, node, switch_ns, stop_ns):
    """Time from switch_ns until a coarse node is back within RECOVERY_BAND_LSB of its level settled
    before stop_ns."""
    time, node = settling.record(time, node)
    if not time[0] <= switch_ns < stop_ns - SETTLED_NS < stop_ns <= time[-1] + 1e-3:
        raise ValueError(f"the window {switch_ns:g} to {stop_ns:g} ns is not inside the record")
    final = common.mean_over(time, node, stop_ns - SETTLED_NS, stop_ns)
    inside = time <= stop_ns
    return settling.settling_time(time[inside], node[inside], switch_ns, final,
                                  RECOVERY_BAND_LSB * common.LSB_V)


def quiet_tap_edge(recovery):
    """The rising CLK edge after the changing edge, counted from 1, on which the quiet tap may close,
    given the coarse nodes' recovery in ns from the falling edge on which the new end switches close."""
    if not (math.isfinite(recovery) and recovery >= 0):
        raise ValueError(f"recovery of {recovery} ns")
    return max(1, math.ceil((recovery + stimulus.PERIOD_NS / 2) / stimulus.PERIOD_NS))


def steps_figures(wave, steps):
    """{quiet channel: (peak, settled change)} over the other channel's steps, and per-step prints."""
    time = wave["time"]
    figures = {}
    for moving, role in steps.items():
        quiet = "b" if moving == "a" else "a"
        out = common.vector(wave, f"v(out{quiet})")
        peaks, shifts = [], []
        for before, after, load_cycle, end_cycle in role:
            peak, shift = excursion_lsb(time, out, stimulus.change_ns(load_cycle), stimulus.change_ns(end_cycle))
            print(f"peak_{quiet}_{before}_{after}_lsb = {peak:.3f}")
            print(f"settled_{quiet}_{before}_{after}_lsb = {shift:.4f}")
            peaks.append(peak)
            shifts.append(shift)
        figures[quiet] = (max(peaks), max(shifts))
    return figures


def recovery_figures(wave, steps):
    """Slowest recovery of the mid-string coarse nodes, in ns, over the full-scale steps and over every
    segment change."""
    time = wave["time"]
    nodes = [common.vector(wave, f"v(xdut.xladder.{node})") for node in COARSE_NODES]
    full_scale, any_change = 0.0, 0.0
    for moving, role in steps.items():
        for before, after, load_cycle, end_cycle in role:
            if before // 16 == after // 16:
                continue
            switch = stimulus.switch_ns(load_cycle)
            stop = stimulus.change_ns(end_cycle)
            slowest = max(recovery_ns(time, node, switch, stop) for node in nodes)
            print(f"recovery_{moving}_{before}_{after}_ns = {slowest:.3f}")
            any_change = max(any_change, slowest)
            if {before, after} == {0, 255}:
                full_scale = max(full_scale, slowest)
    return full_scale, any_change


def modes_figures(wave, modes):
    """{(mode, holding channel): (peak, settled change)} over the other channel's wake-ups and power-downs,
    with VREFL's excursion in each printed."""
    time = wave["time"]
    vrefl = common.vector(wave, "v(vrefl)")
    figures = {}
    for changing, mode, start_cycle, end_cycle in modes:
        holding = "b" if changing == "a" else "a"
        out = common.vector(wave, f"v(out{holding})")
        start, stop = stimulus.change_ns(start_cycle), stimulus.change_ns(end_cycle)
        figures[(mode, holding)] = excursion_lsb(time, out, start, stop)
        print(f"vrefl_{mode}_{changing}_lsb = {excursion_lsb(time, vrefl, start, stop)[0]:.3f}")
    return figures


def main():
    wave = common.waveforms("crosstalk")
    steps = stimulus.crosstalk_steps()
    figures = steps_figures(wave, steps)
    common.print_worse("peak_lsb", {channel: figures[channel][0] for channel in common.CHANNELS}, 3)
    common.print_worse("settled_lsb", {channel: figures[channel][1] for channel in common.CHANNELS})

    modes = modes_figures(wave, stimulus.crosstalk_modes())
    for mode in ("wake", "pdown"):
        common.print_worse(f"{mode}_lsb", {channel: modes[(mode, channel)][0] for channel in common.CHANNELS}, 3)
        shift = max(modes[(mode, channel)][1] for channel in common.CHANNELS)
        print(f"{mode}_settled_lsb = {shift:.4f}")

    # the quiet tap's hold: full-scale steps, and any segment change
    full_scale, any_change = recovery_figures(wave, steps)
    print(f"coarse_recovery_ns = {full_scale:.3f}")
    print(f"quiet_tap_edge = {quiet_tap_edge(full_scale)}")
    print(f"segment_recovery_ns = {any_change:.3f}")
    print(f"quiet_tap_edge_segment = {quiet_tap_edge(any_change)}")
    common.print_run_time()


if __name__ == "__main__":
    main()
