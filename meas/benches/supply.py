"""Post script of the supply bench: currents and switch states with VDDD absent, then present."""
import numpy

from meas.benches import common

# settled windows, in ns: VDDA up and VDDD absent, then both up with the controls at reset
ABSENT_NS = (3000.0, 4000.0)
PRESENT_NS = (7000.0, 8000.0)
# end of the VDDA ramp; the clamps are read from here to their release in the wake-up at 8 us
RAMP_END_NS = 1000.0

END_GATES = [f"v(xdut.xladder.xsel_{channel}.on_c{node})" for channel in common.CHANNELS for node in range(17)]
TAP_GATES = [f"v(xdut.xladder.xsel_{channel}.on_f{tap})" for channel in common.CHANNELS for tap in range(16)]


def _vector(wave, name):
    return common.vector(wave, name)


def mean_in(wave, name, window):
    time = _vector(wave, "time")
    if not time[0] <= window[0] < window[1] <= time[-1]:
        raise ValueError(f"the window {window[0]:g} to {window[1]:g} ns is not inside the record")
    return common.mean_over(time, _vector(wave, name), *window)


def high_count(wave, names, window):
    """How many of the nodes sit above half of VDDA, averaged over the window."""
    half = mean_in(wave, "v(vdda)", window) / 2
    return sum(mean_in(wave, name, window) > half for name in names)


def supply_ua(wave, window):
    """VDDA pin current plus what the bench's two IBIAS sources deliver, in uA."""
    bias = sum(mean_in(wave, f"i(vibias_{channel})", window) for channel in common.CHANNELS)
    return (-mean_in(wave, "i(vvdda)", window) + bias) * 1e6


def ramp_figures(wave, channel, hold_lsb=4):
    """OUT against VREFL while VDDA rises: the largest rise above and fall below VREFL in mV, and the
    VDDA in V at the last sample where OUT was more than hold_lsb from VREFL (the ramp's top if it
    never came within it)."""
    time = _vector(wave, "time")
    ramp = time <= RAMP_END_NS
    vdda = _vector(wave, "v(vdda)")[ramp]
    gap = (_vector(wave, f"v(out{channel})") - _vector(wave, "v(vrefl)"))[ramp]
    far = numpy.nonzero(numpy.abs(gap) > hold_lsb * common.LSB_V)[0]
    held_from = float(vdda[far[-1]]) if far.size else float(vdda[0])
    return max(float(gap.max()), 0.0) * 1e3, max(float(-gap.min()), 0.0) * 1e3, held_from


def main():
    wave = common.waveforms("supply")
    print(f"ivdda_ua = {supply_ua(wave, ABSENT_NS):.4f}")
    print(f"ivdda_present_ua = {supply_ua(wave, PRESENT_NS):.4f}")
    for channel in common.CHANNELS:
        print(f"ibias_{channel}_ua = {mean_in(wave, f'i(vibias_{channel})', ABSENT_NS) * 1e6:.4f}")

    # VREFH current beyond the string current, which it draws with every switch open
    absent = -mean_in(wave, "i(vrefh_src)", ABSENT_NS)
    present = -mean_in(wave, "i(vrefh_src)", PRESENT_NS)
    print(f"ivrefh_ua = {(absent - present) * 1e6:.4f}")

    print(f"closed_switches = {high_count(wave, END_GATES, ABSENT_NS)}")
    print(f"closed_taps = {high_count(wave, TAP_GATES, ABSENT_NS)}")
    print(f"closed_switches_present = {high_count(wave, END_GATES, PRESENT_NS)}")
    for name in ("clamp_on", "bias_on", "buf_on"):
        nodes = [f"v(xdut.{name}_{channel})" for channel in common.CHANNELS]
        print(f"{name} = {high_count(wave, nodes, ABSENT_NS)}")
    nodes = [f"v(xdut.clamp_on_{channel})" for channel in common.CHANNELS]
    print(f"clamp_on_present = {high_count(wave, nodes, PRESENT_NS)}")
    common.print_clamp_hold(wave, RAMP_END_NS)

    # no row reads these; the datasheet does
    ramp = {channel: ramp_figures(wave, channel) for channel in common.CHANNELS}
    for index, name in enumerate(("ramp_above_mv", "ramp_below_mv")):
        common.print_worse(name, {channel: ramp[channel][index] for channel in ramp}, digits=1)
    common.print_worse("ramp_held_vdda_v", {channel: ramp[channel][2] for channel in ramp}, digits=3)
    common.print_run_time()


if __name__ == "__main__":
    main()
