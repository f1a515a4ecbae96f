"""Every hv device that sees full VDDA is drawn at the rated lengths."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MIN_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

# transmission gates see at most 2.4 V; the shifter's input inverter sits on VDDD
SWITCHES = {"vdac_end_switch", "vdac_tap_switch"}
VDDD_NETS = {"vdac_level_shifter": {"in", "in_b", "vddd", "vss"}}


def _length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    value = float(match[1])
    return value * 1e-3 if match[2] == "n" else value if match[2] == "u" else value * 1e6


def short_devices(text):
    """(subcircuit, instance, length in um) of each hv device below its rated length."""
    found = []
    subcircuit = None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1].lower()
        elif keyword == ".ends":
            subcircuit = None
        elif keyword.startswith("x") and len(words) > 5 and words[5].lower() in MIN_LENGTH_UM:
            if subcircuit in SWITCHES:
                continue
            nets = {word.lower() for word in words[1:5]}
            if nets <= VDDD_NETS.get(subcircuit, set()):
                continue
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in params:
                raise ValueError(f"{words[0]} in {subcircuit} has no length")
            length = _length_um(params["l"])
            if length < MIN_LENGTH_UM[words[5].lower()] - 1e-9:
                found.append((subcircuit, words[0].lower(), length))
    return found


@pytest.mark.parametrize("path", sorted((ROOT / "ip").glob("*.sp")), ids=lambda path: path.name)
def test_rated_lengths(path):
    assert short_devices(path.read_text()) == []


def test_short_device_is_found():
    found = short_devices((ROOT / "tests/cases/short_driver.sp").read_text())
    assert found == [("vdac_driver", "xpshort", 0.4), ("vdac_level_shifter", "xnout", 0.45)]


def test_missing_length_fails():
    with pytest.raises(ValueError):
        short_devices(".subckt vdac_driver a b vdda vss\nxn a b vss vss sg13_hv_nmos w=1u\n.ends\n")
