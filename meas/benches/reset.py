"""Post script of the reset bench: how far OUT rises above its level when RST_N falls while it drives."""
import numpy

from meas import settling
from meas.benches import common, stimulus

# the level before a reset is averaged over the last 20 ns before RST_N falls
SETTLED_NS = 20.0


def rise_lsb(time, out, fall_ns, stop_ns, least_v=64 * common.LSB_V):
    """Largest rise of OUT above its level before fall_ns, from fall_ns to stop_ns, in LSB (zero if none).

    OUT must then fall at least least_v towards VREFL before stop_ns, which shows that the reset
    took hold.
    """
    time, out = settling.record(time, out)
    if not time[0] <= fall_ns - SETTLED_NS < fall_ns < stop_ns <= time[-1] + 1e-3:
        raise ValueError(f"the window {fall_ns:g} to {stop_ns:g} ns is not inside the record")
    before = common.mean_over(time, out, fall_ns - SETTLED_NS, fall_ns)
    inside = (time >= fall_ns) & (time <= stop_ns)
    if before - out[inside].min() < least_v:
        raise ValueError(f"OUT stays within {least_v * 1e3:.0f} mV of {before:.4f} V after the reset at {fall_ns:g} ns")
    return float(max(out[inside].max() - before, 0.0) / common.LSB_V)


def excursion(time, values):
    """Largest distance from the level before each reset, over every reset, in volts."""
    peaks = []
    for _, _, fall, release in stimulus.reset_times():
        start, stop = stimulus.change_ns(fall), stimulus.change_ns(release)
        before = common.mean_over(time, values, start - SETTLED_NS, start)
        inside = (time >= start) & (time <= stop)
        peaks.append(numpy.abs(values[inside] - before).max())
    return float(max(peaks))


def main():
    wave = common.waveforms("reset")
    time = wave["time"]
    figures = {channel: [] for channel in common.CHANNELS}
    for code_a, code_b, fall, release in stimulus.reset_times():
        for channel, code in zip(common.CHANNELS, (code_a, code_b)):
            out = common.vector(wave, f"v(out{channel})")
            rise = rise_lsb(time, out, stimulus.change_ns(fall), stimulus.change_ns(release))
            print(f"rise_{channel}_{code}_lsb = {rise:.3f}")
            figures[channel].append(rise)
    common.print_worse("rise_lsb", {channel: max(values) for channel, values in figures.items()}, 3)

    # what the reset does to VREFL and the coarse midpoint
    vrefl = excursion(time, common.vector(wave, "v(vrefl)"))
    print(f"vrefl_excursion_mv = {vrefl * 1e3:.4f}")
    midpoint = excursion(time, common.vector(wave, "v(xdut.xladder.c8)"))
    print(f"c8_excursion_lsb = {midpoint / common.LSB_V:.4f}")
    common.print_run_time()


if __name__ == "__main__":
    main()
