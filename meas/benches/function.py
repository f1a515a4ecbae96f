"""Post script of the function bench: settled error of each code from the endpoint line."""
from meas import worst
from meas.benches import common, stimulus


def main():
    wave = common.waveforms("function")
    time = wave["time"]
    levels = {}
    for code, at_ns in stimulus.function_samples():
        levels.setdefault(code, []).append(common.value_at(time, wave["v(out)"], at_ns))

    zero, full = levels[0][0], levels[255][0]
    lsb = (full - zero) / 255
    errors = {(code, index): (value - zero) / lsb - code
              for code, values in levels.items() for index, value in enumerate(values)}
    (worst_code, _), worst_error = worst.worst(errors)

    # power-down from the last code of the first run, which is high: the ladder steps to code zero
    # at the edge that sees EN low, and the clamp closes 8 cycles later
    start = stimulus.change_ns(stimulus.FUNCTION_PDOWN)
    clamp_closes = stimulus.edge_ns(stimulus.FUNCTION_PDOWN + 8) - 1
    stop = stimulus.change_ns(stimulus.FUNCTION_WAKE2)
    vrefl_before = common.value_at(time, wave["v(vrefl)"], start)
    current_before = common.value_at(time, wave["i(vrefl_src)"], start)
    clamped = (time > clamp_closes) & (time < stop)
    clamp_peak = (wave["i(vrefl_src)"][clamped] - current_before).max()
    powering_down = (time > start) & (time < stop)
    excursion = abs(wave["v(vrefl)"][powering_down] - vrefl_before).max()

    print(f"error_lsb = {abs(worst_error):.4f}")
    print(f"error_worst_code = {worst_code}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"clamp_peak_ma = {clamp_peak * 1e3:.4f}")
    print(f"vrefl_excursion_mv = {excursion * 1e3:.4f}")
    common.print_clamp_hold(wave)


if __name__ == "__main__":
    main()
