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
from meas.benches import stimulus  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]


def settle_plot(run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        wave = raw.read(run / "spec/settle" / corner / "settle.raw")
        time = wave["time"] * 1e9
        for axis, cycle in zip(axes, (stimulus.SETTLE_UP, stimulus.SETTLE_DOWN)):
            start = stimulus.edge_ns(cycle)
            inside = (time > start - 10) & (time < start + 120)
            axis.plot(time[inside] - start, wave["v(out)"][inside], label=corner, linewidth=1)
    axes[0].set_title("code 0 to 255")
    axes[1].set_title("code 255 to 0")
    for axis in axes:
        axis.set_xlabel("time from registering CLK edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "settle.png", dpi=90)


def linearity_plot(run):
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    for corner in CORNERS:
        wave = raw.read(run / "spec/linearity" / corner / "linearity.raw")
        levels = wave["v(out)"]
        axes[0].plot(numpy.arange(1, 256), linearity.dnl(levels), label=corner, linewidth=0.8)
        axes[1].plot(numpy.arange(256), linearity.inl(levels), label=corner, linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=8, ncol=4)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "linearity.png", dpi=90)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vdac")
    settle_plot(run)
    linearity_plot(run)


if __name__ == "__main__":
    main()
