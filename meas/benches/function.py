"""Post script of the function bench: settled error of each channel's codes from its own endpoint line."""
from meas import worst
from meas.benches import common, stimulus

# settled levels are averaged over the last 20 ns of each hold
SETTLED_NS = 20.0


def settled_levels(time, out, holds, column):
    """{code: [level, ...]} of one channel, from the hold table's code column (0 for A, 1 for B)."""
    levels = {}
    for hold in holds:
        end = stimulus.change_ns(hold[3])
        levels.setdefault(hold[column], []).append(common.mean_over(time, out, end - SETTLED_NS, end))
    return levels


def endpoint_errors(levels):
    """Error of every settled level from the line through the first levels of codes 0 and 255, in LSB."""
    if 0 not in levels or 255 not in levels:
        raise ValueError("the run lacks code 0 or code 255 for the endpoint line")
    zero, full = levels[0][0], levels[255][0]
    if not full - zero > 128 * common.LSB_V:
        raise ValueError(f"codes 0 and 255 settle at {zero:.4f} and {full:.4f} V, which is no span")
    lsb = (full - zero) / 255
    return {(code, index): (value - zero) / lsb - code
            for code, values in levels.items() for index, value in enumerate(values)}, lsb


def main():
    wave = common.waveforms("function")
    time = wave["time"]
    holds = stimulus.function_holds()
    errors = {}
    for column, channel in enumerate(common.CHANNELS):
        out = common.vector(wave, f"v(out{channel})")
        channel_errors, lsb = endpoint_errors(settled_levels(time, out, holds, column))
        (code, _), error = worst.worst(channel_errors)
        errors[channel] = abs(error)
        print(f"error_worst_code_{channel} = {code}")
        print(f"lsb_mv_{channel} = {lsb * 1e3:.4f}")
    common.print_worse("error_lsb", errors)

    # Power-down of both channels from the last codes of the first run: the ladder steps to code
    # zero at the edge that sees EN low, and the clamps close 8 cycles later.
    vrefl = common.vector(wave, "v(vrefl)")
    start = stimulus.change_ns(stimulus.FUNCTION_PDOWN)
    stop = stimulus.change_ns(stimulus.FUNCTION_WAKE2)
    before = common.value_at(time, vrefl, start)
    powering_down = (time > start) & (time < stop)
    print(f"vrefl_excursion_mv = {abs(vrefl[powering_down] - before).max() * 1e3:.4f}")
    common.print_clamp_hold(wave)
    common.print_run_time()


if __name__ == "__main__":
    main()
