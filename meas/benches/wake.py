"""Post script of the wake bench: EN to READY high with OUT within 0.5 LSB of its final level, each channel."""
from meas import settling
from meas.benches import common, stimulus


def wake_ns(time, out, ready, enable, stop):
    """(EN to settled and READY, EN to settled, EN to READY) of one channel, in ns."""
    final = common.mean_over(time, out, stop - 20, stop)
    settled = enable + settling.settling_time(time, out, enable, final, common.LSB_V / 2)
    high = ready.max()
    if high < 0.6:
        raise ValueError(f"READY never rises (at most {high:.3f} V)")
    raised = common.first_crossing(time, ready, 0.5 * high, enable)
    return max(settled, raised) - enable, settled - enable, raised - enable


def main():
    wave = common.waveforms("wake")
    time = wave["time"]
    enable = stimulus.change_ns(stimulus.WAKE_EN)
    stop = stimulus.change_ns(stimulus.WAKE_END)
    figures = {}
    for channel in common.CHANNELS:
        total, settled, ready = wake_ns(time, common.vector(wave, f"v(out{channel})"),
                                        common.vector(wave, f"v(ready{channel})"), enable, stop)
        figures[channel] = total
        print(f"ready_ns_{channel} = {ready:.3f}")
        print(f"settled_ns_{channel} = {settled:.3f}")
    common.print_worse("wake_ns", figures, 3)
    common.print_clamp_hold(wave)
    common.print_run_time()


if __name__ == "__main__":
    main()
