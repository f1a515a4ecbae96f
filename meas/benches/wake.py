"""Post script of the wake bench: EN to READY high with OUT within 0.5 LSB of its final level."""
from meas import settling
from meas.benches import common, stimulus


def main():
    wave = common.waveforms("wake")
    time, out = wave["time"], wave["v(out)"]
    enable = stimulus.change_ns(stimulus.WAKE_EN)
    stop = stimulus.change_ns(stimulus.WAKE_END)
    final = common.mean_over(time, out, stop - 20, stop)
    settled = enable + settling.settling_time(time, out, enable, final, common.LSB_V / 2)
    ready = common.first_crossing(time, wave["v(ready)"], 0.5 * max(wave["v(ready)"].max(), 0.6), enable)
    print(f"wake_ns = {max(settled, ready) - enable:.3f}")
    print(f"ready_ns = {ready - enable:.3f}")
    print(f"settled_ns = {settled - enable:.3f}")
    common.print_clamp_hold(wave)


if __name__ == "__main__":
    main()
