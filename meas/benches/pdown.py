"""Post script of the pdown bench: VDDA current plus what both IBIAS sources deliver, powered down."""
from meas.benches import common, stimulus


def main():
    wave = common.waveforms("pdown")
    time = wave["time"]
    start, stop = (stimulus.change_ns(cycle) for cycle in stimulus.PDOWN_WINDOW)
    vdda = -common.mean_over(time, common.vector(wave, "i(vvdda)"), start, stop)
    bias = {channel: common.mean_over(time, common.vector(wave, f"i(vibias_{channel})"), start, stop)
            for channel in common.CHANNELS}
    print(f"ivdda_ua = {(vdda + sum(bias.values())) * 1e6:.4f}")
    print(f"vdda_pin_ua = {vdda * 1e6:.4f}")
    for channel, current in bias.items():
        print(f"ibias_{channel}_pin_ua = {current * 1e6:.4f}")
    common.print_clamp_hold(wave)
    common.print_run_time()


if __name__ == "__main__":
    main()
