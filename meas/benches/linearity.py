"""Post script of the linearity bench: DNL, endpoint INL and monotonicity of the 256 levels."""
import os
import sys
from pathlib import Path

from meas import linearity, raw, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vectors = raw.read(folder / "linearity.raw")
    codes = vectors["v(code)"]
    levels = vectors["v(out)"]
    if len(levels) != 256 or abs(codes[-1] - 255) > 1e-6:
        sys.exit(f"linearity: expected 256 levels for codes 0 to 255, found {len(levels)}")
    dnl = linearity.dnl(levels)
    inl = linearity.inl(levels)
    worst_dnl, dnl_value = worst.worst(dnl)
    worst_inl, inl_value = worst.worst(inl)
    print(f"dnl_lsb = {abs(dnl_value):.4f}")
    print(f"inl_lsb = {abs(inl_value):.4f}")
    print(f"monotonic = {int(linearity.monotonic(levels))}")
    print(f"dnl_worst_code = {worst_dnl + 1}")
    print(f"inl_worst_code = {worst_inl}")


if __name__ == "__main__":
    main()
