"""Datasheet plots from the raw files of a signoff run; writes doc/*.png.

Usage: python3 doc/plots.py [RUN_FOLDER], where RUN_FOLDER holds spec/BENCH/CORNER/ (default
build/signoff/vdac, the folder of `signoff run signoff/vdac.toml`).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import linearity, raw  # noqa: E402
from meas import sndr  # noqa: E402
from meas.benches import model, stimulus  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]


def settle_plot(run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        wave = raw.read(run / "spec/settle" / corner / "settle.raw")
        time = wave["time"] * 1e9
        steps = {(before, after): cycle for before, after, cycle, _ in stimulus.settle_roles()["a"]}
        for axis, step in zip(axes, (stimulus.SETTLE_FULL_UP, stimulus.SETTLE_FULL_DOWN)):
            start = stimulus.edge_ns(steps[step])
            inside = (time > start - 10) & (time < start + 120)
            axis.plot(time[inside] - start, wave["v(outa)"][inside], label=corner, linewidth=1)
    axes[0].set_title("channel A, code 0 to 255, B at 128")
    axes[1].set_title("channel A, code 255 to 0, B at 128")
    for axis in axes:
        axis.set_xlabel("time from registering CLK edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "settle.png", dpi=90)


def linearity_plot(run):
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)
    for corner in CORNERS:
        wave = raw.read(run / "spec/linearity" / corner / "linearity.raw")
        levels = wave["v(outa)"]
        axes[0].plot(numpy.arange(256), levels, label=corner, linewidth=0.8)
        axes[1].plot(numpy.arange(1, 256), linearity.dnl(levels), label=corner, linewidth=0.8)
        axes[2].plot(numpy.arange(256), linearity.inl(levels), label=corner, linewidth=0.8)
    axes[0].set_ylabel("OUTA (V)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    axes[0].legend(fontsize=8, ncol=4)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "linearity.png", dpi=90)


def loop_plot(run):
    """Loop gain and phase at each corner, at the code of least phase margin."""
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        folder = run / "spec/loop" / corner
        worst = None
        for path in sorted(folder.glob("loop_*.raw")):
            wave = raw.read(path)
            loop = 10 ** (wave["loop_db"].real / 20) * numpy.exp(1j * numpy.radians(wave["loop_ph"].real))
            try:
                _, margin = model.crossover(wave["frequency"].real, loop)
            except model.BenchError as error:
                raise SystemExit(f"{path}: {error}") from error
            if worst is None or margin < worst[0]:
                worst = (margin, path.stem.split("_")[1], wave)
        if worst is None:
            raise SystemExit(f"{folder}: no loop_CODE.raw")
        margin, code, wave = worst
        frequency = wave["frequency"].real
        label = f"{corner}, code {code}, {margin:.1f} deg"
        axes[0].semilogx(frequency, wave["loop_db"].real, label=label, linewidth=1)
        axes[1].semilogx(frequency, wave["loop_ph"].real, label=label, linewidth=1)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("loop phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(DOC / "loop.png", dpi=90)


def wake_plot(run):
    figure, axis = plt.subplots(figsize=(8, 3.2))
    start = stimulus.edge_ns(stimulus.WAKE_EN)
    for corner in CORNERS:
        wave = raw.read(run / "spec/wake" / corner / "wake.raw")
        time = wave["time"] * 1e9 - start
        line, = axis.plot(time, wave["v(outa)"], label=corner, linewidth=1)
        ready = numpy.flatnonzero(wave["v(readya)"] > wave["v(readya)"].max() / 2)
        if len(ready):
            axis.axvline(time[ready[0]], color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlim(-20, 420)
    axis.set_ylim(0.6, 2.4)
    axis.set_xlabel("time from the CLK edge that sees EN (ns); dotted: READY rises")
    axis.set_ylabel("OUT (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "wake.png", dpi=90)


def spectrum_plot(run):
    """Spectrum of the model's sine record at typ, in dB below the sine."""
    wave = numpy.loadtxt(run / "spec/model/typ/sine.wave", ndmin=2)
    samples = model.sine_samples(wave[:, 0], wave[:, 1])
    ratio = sndr.sndr_db(samples, model.SINE_CYCLES)
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power_db = 10 * numpy.log10(power / power[model.SINE_CYCLES] + 1e-30)
    rate_mhz = 1e3 / (model.SINE_HOLD * stimulus.PERIOD_NS)
    frequency = numpy.arange(power.size) * rate_mhz / samples.size

    figure, axis = plt.subplots(figsize=(8, 3.2))
    axis.plot(frequency[1:], power_db[1:], linewidth=0.8)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the sine")
    axis.set_title(f"model at typ, {samples.size} updates at {rate_mhz:g} MS/s, SNDR {ratio:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum.png", dpi=90)


def crosstalk_plot(run):
    """The quiet channel around the other's step onto its segment and around the other's wake-up."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    step = next((cycle, end) for before, after, cycle, end in stimulus.crosstalk_steps()["a"] if after == 136)
    wake = next((cycle, end) for channel, mode, cycle, end in stimulus.crosstalk_modes()
                if channel == "b" and mode == "wake")
    for corner in CORNERS:
        wave = raw.read(run / "spec/crosstalk" / corner / "crosstalk.raw")
        time = wave["time"] * 1e9
        for axis, (first, last), quiet in zip(axes, (step, wake), ("b", "a")):
            start, stop = stimulus.change_ns(first), stimulus.change_ns(last)
            inside = (time > start - 20) & (time < stop)
            before = (time > start - 20) & (time < start)
            out = wave[f"v(out{quiet})"]
            level = out[before].mean()
            axis.plot(time[inside] - start, (out[inside] - level) * 256, label=corner, linewidth=1)
    axes[0].set_title("OUTB at 128, A steps 255 to 136", fontsize=9)
    axes[1].set_title("OUTA at code 8, B wakes up", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time from the host's change (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("change of the quiet output (LSB)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "crosstalk.png", dpi=90)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vdac")
    settle_plot(run)
    linearity_plot(run)
    loop_plot(run)
    wake_plot(run)
    crosstalk_plot(run)
    spectrum_plot(run)


if __name__ == "__main__":
    main()
