import numpy
import pytest

from meas.benches import common

TIME = numpy.linspace(0.0, 100.0, 1001)
VREFL = numpy.full_like(TIME, 1.2)


def pulse(start, stop, level=3.3):
    return numpy.where((TIME >= start) & (TIME < stop), level, 0.0)


def out_with(bumps):
    out = VREFL.copy()
    for at, volts in bumps:
        out[numpy.argmin(abs(TIME - at))] += volts
    return out


def test_known_answer():
    # 10 mV inside the closed interval, 100 mV outside it
    out = out_with([(30.0, 0.010), (80.0, 0.100)])
    figure = common.clamp_hold_lsb(TIME, pulse(20.0, 60.0), 3.3, out, VREFL)
    assert figure == pytest.approx(2.56, abs=1e-9)


def test_distance_below_vrefl_counts():
    out = out_with([(30.0, -0.020), (40.0, 0.010)])
    assert common.clamp_hold_lsb(TIME, pulse(20.0, 60.0), 3.3, out, VREFL) == pytest.approx(5.12)


@pytest.mark.parametrize("closed_first", [True, False])
def test_clamp_edges_in_both_orders(closed_first):
    # closing and opening edges swapped: only the closed side of each edge is read
    early, late = (0.004, 0.012) if closed_first else (0.012, 0.004)
    out = out_with([(25.0, early), (75.0, late)])
    clamp = pulse(0.0, 50.0) if closed_first else pulse(50.0, 100.1)
    assert common.clamp_hold_lsb(TIME, clamp, 3.3, out, VREFL) == pytest.approx(1.024)


def test_threshold_follows_a_supply_vector():
    # the gate at 1.5 V is closed against a 2.4 V supply and open against 3.6 V
    supply = numpy.where(TIME < 50.0, 2.4, 3.6)
    out = out_with([(25.0, 0.008), (75.0, 0.030)])
    figure = common.clamp_hold_lsb(TIME, numpy.full_like(TIME, 1.5), supply, out, VREFL)
    assert figure == pytest.approx(2.048)


def test_after_skips_the_start():
    out = out_with([(5.0, 0.5), (30.0, 0.004)])
    assert common.clamp_hold_lsb(TIME, pulse(0.0, 60.0), 3.3, out, VREFL, after_ns=10.0) == pytest.approx(1.024)


def test_never_closed_fails():
    with pytest.raises(ValueError, match="never closed"):
        common.clamp_hold_lsb(TIME, numpy.zeros_like(TIME), 3.3, VREFL, VREFL)


def test_garbled_inputs_fail():
    out = VREFL.copy()
    out[10] = numpy.nan
    with pytest.raises(ValueError):
        common.clamp_hold_lsb(TIME, pulse(0.0, 60.0), 3.3, out, VREFL)
    with pytest.raises(ValueError):
        common.clamp_hold_lsb(TIME[:-1], pulse(0.0, 60.0), 3.3, VREFL, VREFL)
    with pytest.raises(ValueError):
        common.clamp_hold_lsb(TIME[::-1], pulse(0.0, 60.0), 3.3, VREFL, VREFL)


def test_missing_vector_fails():
    wave = {"time": TIME, "v(out)": VREFL, "v(vrefl)": VREFL, "v(vdda)": numpy.full_like(TIME, 3.3)}
    with pytest.raises(ValueError, match="clamp_on"):
        common.print_clamp_hold(wave)


def two_channels(bump_a, bump_b):
    """Both channels clamped from 20 to 60 ns, each with one bump of OUT above VREFL."""
    wave = {"time": TIME, "v(vrefl)": VREFL, "v(vdda)": numpy.full_like(TIME, 3.3)}
    for channel, bump in (("a", bump_a), ("b", bump_b)):
        wave[f"v(xdut.clamp_on_{channel})"] = pulse(20.0, 60.0)
        wave[f"v(out{channel})"] = out_with([(30.0, bump)])
    return wave


def figures(text):
    return dict(line.split(" = ") for line in text.strip().splitlines())


@pytest.mark.parametrize("bump_a, bump_b", [(0.004, 0.012), (0.012, 0.004)])
def test_worse_channel_is_printed(capsys, bump_a, bump_b):
    common.print_clamp_hold(two_channels(bump_a, bump_b))
    printed = figures(capsys.readouterr().out)
    assert float(printed["clamp_lsb_a"]) == pytest.approx(bump_a * 256, abs=1e-3)
    assert float(printed["clamp_lsb_b"]) == pytest.approx(bump_b * 256, abs=1e-3)
    assert float(printed["clamp_lsb"]) == pytest.approx(3.072, abs=1e-3)


def test_missing_channel_fails():
    wave = two_channels(0.004, 0.012)
    del wave["v(outb)"]
    with pytest.raises(ValueError, match="outb"):
        common.print_clamp_hold(wave)
