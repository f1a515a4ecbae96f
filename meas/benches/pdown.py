"""Post script of the pdown bench: VDDA current plus what the IBIAS source delivers, powered down."""
from meas.benches import common, stimulus


def main():
    wave = common.waveforms("pdown")
    time = wave["time"]
    start, stop = (stimulus.change_ns(cycle) for cycle in stimulus.PDOWN_WINDOW)
    vdda = -common.mean_over(time, wave["i(vvdda)"], start, stop)
    bias = common.mean_over(time, wave["i(vibias)"], start, stop)
    print(f"ivdda_ua = {(vdda + bias) * 1e6:.4f}")
    print(f"vdda_pin_ua = {vdda * 1e6:.4f}")
    print(f"ibias_pin_ua = {bias * 1e6:.4f}")
    common.print_clamp_hold(wave)


if __name__ == "__main__":
    main()
