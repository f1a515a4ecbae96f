"""Post script of the settle bench: full-scale settling from the registering CLK edge."""
import numpy

from meas import settling
from meas.benches import common, stimulus


def step_ns(time, out, load_cycle, end_cycle):
    start = stimulus.edge_ns(load_cycle)
    stop = stimulus.change_ns(end_cycle)
    final = common.mean_over(time, out, stop - 20, stop)
    inside = time <= stop
    return settling.settling_time(time[inside], out[inside], start, final, common.LSB_V / 2)


def main():
    wave = common.waveforms("settle")
    time, out = wave["time"], wave["v(out)"]
    print(f"up_ns = {step_ns(time, out, stimulus.SETTLE_UP, stimulus.SETTLE_DOWN):.3f}")
    print(f"down_ns = {step_ns(time, out, stimulus.SETTLE_DOWN, stimulus.SETTLE_END):.3f}")

    # VREFH current beyond its string current
    start = stimulus.change_ns(stimulus.SETTLE_UP)
    before = common.value_at(time, wave["i(vrefh_src)"], start)
    inside = time > start
    print(f"vrefh_peak_ma = {numpy.abs(wave['i(vrefh_src)'][inside] - before).max() * 1e3:.4f}")
    print(f"overlap_ns = {overlap_ns(wave):.3f}")


def overlap_ns(wave):
    """Longest time that two end switches on one bus conduct together (NMOS gates past half of VDDA)."""
    time = wave["time"]
    longest = 0.0
    for parity in (0, 1):
        names = [f"v(xdut.xladder.on_c{node})" for node in range(parity, 17, 2)]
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
