"""Post script of the linearity bench: DNL, endpoint INL and monotonicity of the 256 levels, worse channel."""
import os
import sys
from pathlib import Path

from meas import linearity, raw, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vectors = raw.read(folder / "linearity.raw")
    codes = vectors["v(code)"]
    if len(codes) != 256 or abs(codes[-1] - 255) > 1e-6:
        sys.exit(f"linearity: expected 256 levels for codes 0 to 255, found {len(codes)}")
    figures = {channel: channel_figures(vectors[f"v(out{channel})"]) for channel in "ab"}
    for name in ("dnl", "inl"):
        channel, value = worst.worst({key: figures[key][name][1] for key in figures})
        code = figures[channel][name][0]
        print(f"{name}_lsb = {value:.4f}")
        print(f"{name}_worst_code = {code}")
        print(f"{name}_worst_channel = {'ab'.index(channel)}")
    print(f"monotonic = {int(all(figures[channel]['monotonic'] for channel in figures))}")


def channel_figures(levels):
    """Largest |DNL| and |INL| with their codes, and monotonicity, of one channel's levels."""
    worst_dnl, dnl_value = worst.worst(linearity.dnl(levels))
    worst_inl, inl_value = worst.worst(linearity.inl(levels))
    return {"dnl": (worst_dnl + 1, abs(dnl_value)), "inl": (worst_inl, abs(inl_value)),
            "monotonic": linearity.monotonic(levels)}


if __name__ == "__main__":
    main()
