from pathlib import Path

import numpy
import pytest

from meas import raw

CASES = Path(__file__).parent / "cases"
TAU = 1e-6
STEP_AT = 0.5e-6


def test_binary_step_matches_rc_response():
    vectors = raw.read(CASES / "rc_step_binary.spiceraw")
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    time, out = vectors["time"], vectors["v(out)"]
    assert time.size == 41
    assert time[-1] == pytest.approx(4e-6)
    assert numpy.all(vectors["v(in)"][time > 0.51e-6] == pytest.approx(1.0))

    # the 1 ns source edge delays the response by half a nanosecond
    later = time > 1e-6
    expected = 1 - numpy.exp(-(time[later] - STEP_AT - 0.5e-9) / TAU)
    assert out[later] == pytest.approx(expected, abs=5e-3)

    # source current flows out of its plus node, so it reads negative
    assert vectors["i(v1)"][later] == pytest.approx(-(1 - out[later]) / 1e3, abs=1e-7)


def test_ascii_and_binary_agree():
    binary = raw.read(CASES / "rc_step_binary.spiceraw")
    ascii_ = raw.read(CASES / "rc_step_ascii.spiceraw")
    assert binary.keys() == ascii_.keys()
    for name in binary:
        assert ascii_[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-20)


@pytest.mark.parametrize("case", ["rc_ac_binary", "rc_ac_ascii"])
def test_complex_ac_response(case):
    vectors = raw.read(CASES / f"{case}.spiceraw")
    frequency = vectors["frequency"].real
    out = vectors["v(out)"]
    assert out.dtype.kind == "c"
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e7)
    expected = 1 / (1 + 2j * numpy.pi * frequency * TAU)
    assert out == pytest.approx(expected, rel=1e-6)


def test_truncated_binary_fails(tmp_path):
    data = (CASES / "rc_step_binary.spiceraw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(raw.RawFileError, match="points"):
        raw.read(cut)


def test_truncated_ascii_fails(tmp_path):
    text = (CASES / "rc_step_ascii.spiceraw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) * 3 // 4])
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new", [
    ("No. Points: 41", "No. Points: many"),
    ("No. Variables: 4", "No. Variables: 5"),
    ("Title:", "Tilte:"),
    ("\t2\tv(out)", "\t7\tv(out)"),
    ("Flags: real", "Flags: fuzzy"),
])
def test_garbled_header_fails(tmp_path, old, new):
    data = (CASES / "rc_step_binary.spiceraw").read_bytes()
    assert old.encode() in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(raw.RawFileError):
        raw.read(bad)


def test_raw_file_error_is_value_error():
    assert issubclass(raw.RawFileError, ValueError)
