"""Post script of the linearity bench: DNL, endpoint INL and monotonicity of the 256 levels."""
import os
import sys
from pathlib import Path

from meas import linearity, raw


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vectors = raw.read(folder / "linearity.raw")
    codes = vectors["v(code)"]
    levels = vectors["v(out)"]
    if len(levels) != 256 or abs(codes[-1] - 255) > 1e-6:
        sys.exit(f"linearity: expected 256 levels for codes 0 to 255, found {len(levels)}")
    dnl = linearity.dnl(levels)
    inl = linearity.inl(levels)
    worst_dnl = int(abs(dnl).argmax())
    worst_inl = int(abs(inl).argmax())
    print(f"dnl_lsb = {abs(dnl[worst_dnl]):.4f}")
    print(f"inl_lsb = {abs(inl[worst_inl]):.4f}")
    print(f"monotonic = {int(linearity.monotonic(levels))}")
    print(f"dnl_worst_code = {worst_dnl + 1}")
    print(f"inl_worst_code = {worst_inl}")


if __name__ == "__main__":
    main()
