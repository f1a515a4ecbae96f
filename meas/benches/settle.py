"""Post script of the settle bench: full-scale and mid-string settling from the registering CLK edge."""
import numpy

from meas import settling
from meas.benches import common, stimulus

# settled levels are averaged over the last 20 ns of each hold
SETTLED_NS = 20.0


def step_ns(time, out, load_cycle, end_cycle):
    start = stimulus.edge_ns(load_cycle)
    stop = stimulus.change_ns(end_cycle)
    final = common.mean_over(time, out, stop - SETTLED_NS, stop)
    inside = time <= stop
    return settling.settling_time(time[inside], out[inside], start, final, common.LSB_V / 2)


def wrong_way_v(time, out, start_ns, stop_ns, rising=None, least_v=10 * common.LSB_V):
    """Largest excursion of a step against its own direction, in volts (zero if none).

    The direction comes from the levels settled before start_ns and before stop_ns, which must
    be least_v apart, and must agree with `rising` where that is given.
    """
    time, out = _checked(time, out, start_ns, stop_ns)
    initial = common.mean_over(time, out, start_ns - SETTLED_NS, start_ns)
    final = common.mean_over(time, out, stop_ns - SETTLED_NS, stop_ns)
    if abs(final - initial) < least_v:
        raise ValueError(f"no step between {start_ns:g} and {stop_ns:g} ns: {initial:.4f} V to {final:.4f} V")
    if rising is not None and rising != (final > initial):
        raise ValueError(f"the step at {start_ns:g} ns goes from {initial:.4f} V to {final:.4f} V, "
                         f"against its codes")
    inside = (time >= start_ns) & (time <= stop_ns)
    against = (initial - out[inside]) if final > initial else (out[inside] - initial)
    return float(max(against.max(), 0.0))


def find_step(steps, before, after):
    """The one step of `steps` from code `before` to code `after`."""
    found = [step for step in steps if step[:2] == (before, after)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} steps from code {before} to {after} in the schedule")
    return found[0]


def wrong_way_lsb(time, out, steps):
    """Wrong-way excursion of each step, in LSB, in the order of `steps`.

    Each step must move OUT by at least half of its code difference, in its codes' direction.
    """
    excursions = []
    for before, after, load_cycle, end_cycle in steps:
        start, stop = stimulus.change_ns(load_cycle), stimulus.change_ns(end_cycle)
        least = 0.5 * abs(after - before) * common.LSB_V
        excursions.append(wrong_way_v(time, out, start, stop, after > before, least) / common.LSB_V)
    return excursions


def charge_pc(time, current, start_ns, stop_ns):
    """Charge a reference source delivers from start_ns to stop_ns beyond its settled current, in pC.

    A source delivers a negative branch current, so the sign is turned here.
    """
    time, current = _checked(time, current, start_ns, stop_ns)
    settled = common.mean_over(time, current, stop_ns - SETTLED_NS, stop_ns)
    excess = common.mean_over(time, current, start_ns, stop_ns) - settled
    return float(-excess * (stop_ns - start_ns) * 1e3)


def _checked(time, values, start_ns, stop_ns):
    time, values = settling.record(time, values)
    # the simulator may stop a rounding step short of its final time
    if not time[0] <= start_ns - SETTLED_NS < stop_ns <= time[-1] + 1e-3:
        raise ValueError(f"the window {start_ns:g} to {stop_ns:g} ns is not inside the record")
    return time, values


TIMED = {"up_ns": stimulus.SETTLE_FULL_UP, "down_ns": stimulus.SETTLE_FULL_DOWN,
         "mid_up_ns": stimulus.SETTLE_MID_UP, "mid_down_ns": stimulus.SETTLE_MID_DOWN}


def main():
    wave = common.waveforms("settle")
    time = wave["time"]
    roles = stimulus.settle_roles()
    figures = {name: {} for name in (*TIMED, "glitch_lsb")}
    for channel, steps in roles.items():
        out = common.vector(wave, f"v(out{channel})")
        for name, codes in TIMED.items():
            _, _, load_cycle, end_cycle = find_step(steps, *codes)
            figures[name][channel] = step_ns(time, out, load_cycle, end_cycle)

        # wrong-way excursion of every step, and reference charge of the full-scale ones
        excursions = wrong_way_lsb(time, out, steps)
        for (before, after, load_cycle, end_cycle), excursion in zip(steps, excursions):
            print(f"glitch_{channel}_{before}_{after}_lsb = {excursion:.3f}")
            if (before, after) in (stimulus.SETTLE_FULL_UP, stimulus.SETTLE_FULL_DOWN):
                start, stop = stimulus.change_ns(load_cycle), stimulus.change_ns(end_cycle)
                name = "up" if after > before else "down"
                for reference in ("vrefh", "vrefl"):
                    charge = charge_pc(time, common.vector(wave, f"i({reference}_src)"), start, stop)
                    print(f"q{reference[1:]}_{name}_{channel}_pc = {charge:.4f}")
        worst = int(numpy.argmax(excursions))
        figures["glitch_lsb"][channel] = excursions[worst]
        print(f"glitch_from_code_{channel} = {steps[worst][0]}")
        print(f"glitch_to_code_{channel} = {steps[worst][1]}")
    for name, values in figures.items():
        common.print_worse(name, values, 3)

    # VREFH current beyond its string current, over every step
    vrefh = common.vector(wave, "i(vrefh_src)")
    start = stimulus.change_ns(roles["a"][0][2])
    before = common.value_at(time, vrefh, start)
    inside = time > start
    print(f"vrefh_peak_ma = {numpy.abs(vrefh[inside] - before).max() * 1e3:.4f}")
    print(f"overlap_ns = {max(overlap_ns(wave, channel) for channel in common.CHANNELS):.3f}")

    # highest and lowest end-bus level once awake, against VREFH and VREFL
    buses = [common.vector(wave, f"v(xdut.xladder.xsel_{channel}.{bus})")[inside]
             for channel in common.CHANNELS for bus in ("ea", "eb")]
    print(f"bus_max_v = {max(bus.max() for bus in buses):.4f}")
    print(f"bus_min_v = {min(bus.min() for bus in buses):.4f}")
    common.print_run_time()


def overlap_ns(wave, channel):
    """Longest time that two end switches on one of a channel's buses conduct together (NMOS gates
    past half of VDDA)."""
    time = wave["time"]
    longest = 0.0
    for parity in (0, 1):
        names = [f"v(xdut.xladder.xsel_{channel}.on_c{node})" for node in range(parity, 17, 2)]
        missing = [name for name in names if name not in wave]
        if missing:
            raise ValueError(f"the settle raw file lacks {', '.join(missing)}")
        gates = [wave[name] for name in names]
        half = 0.5 * max(gate.max() for gate in gates)
        conducting = numpy.sum([gate > half for gate in gates], axis=0) >= 2
        longest = max(longest, _longest_run(time, conducting))
    return longest


def _longest_run(time, flags):
    longest = 0.0
    start = None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = time[index]
        elif not flag and start is not None:
            longest = max(longest, time[index] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return float(longest)


if __name__ == "__main__":
    main()
