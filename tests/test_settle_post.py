import numpy
import pytest

from meas.benches.settle import charge_pc, wrong_way_v

# 10 ps grid over 400 ns; times in ns as the post script reads them
TIME = numpy.linspace(0.0, 400.0, 40001)
START, STOP = 100.0, 400.0


def step(low, high, bump=0.0):
    """A 1 V step at START, 10 ns time constant, with a triangular bump of `bump` volts at START + 2 ns."""
    response = 1 - numpy.exp(-numpy.clip(TIME - START - 5, 0, None) / 10.0)
    wave = low + (high - low) * response
    return wave + bump * numpy.clip(1 - numpy.abs(TIME - START - 2) / 2, 0, None)


def test_dip_of_a_rising_step():
    assert wrong_way_v(TIME, step(1.2, 2.2, bump=-0.020), START, STOP) == pytest.approx(0.020, abs=2e-4)


def test_rise_of_a_falling_step():
    assert wrong_way_v(TIME, step(2.2, 1.2, bump=0.030), START, STOP) == pytest.approx(0.030, abs=2e-4)


def test_excursion_along_the_step_is_not_counted():
    assert wrong_way_v(TIME, step(1.2, 2.2, bump=0.030), START, STOP) == pytest.approx(0.0, abs=1e-9)
    assert wrong_way_v(TIME, step(2.2, 1.2, bump=-0.020), START, STOP) == pytest.approx(0.0, abs=1e-9)


def test_no_step_fails():
    with pytest.raises(ValueError):
        wrong_way_v(TIME, numpy.full_like(TIME, 1.7), START, STOP)


def test_garbled_record_fails():
    wave = step(1.2, 2.2)
    wave[5000] = numpy.nan
    with pytest.raises(ValueError):
        wrong_way_v(TIME, wave, START, STOP)
    with pytest.raises(ValueError):
        wrong_way_v(TIME[:-1], step(1.2, 2.2), START, STOP)
    with pytest.raises(ValueError):
        wrong_way_v(TIME, step(1.2, 2.2), START, STOP + 10)


def pulse(amplitude_a, width_ns, at_ns=START + 10):
    """Settled branch current of a source delivering 125 uA, plus a rectangular pulse."""
    inside = (TIME >= at_ns) & (TIME < at_ns + width_ns)
    return -125e-6 + amplitude_a * inside


def test_charge_delivered():
    # 1 mA more for 2 ns is 2 pC delivered
    assert charge_pc(TIME, pulse(-1e-3, 2.0), START, STOP) == pytest.approx(2.0, rel=0.01)


def test_charge_taken_back_is_negative():
    assert charge_pc(TIME, pulse(0.5e-3, 2.0), START, STOP) == pytest.approx(-1.0, rel=0.01)


def test_charge_outside_the_window_is_left_out():
    assert charge_pc(TIME, pulse(-1e-3, 2.0, at_ns=START - 10), START, STOP) == pytest.approx(0.0, abs=1e-3)


def test_charge_of_a_garbled_record_fails():
    current = pulse(-1e-3, 2.0)
    current[100] = numpy.inf
    with pytest.raises(ValueError):
        charge_pc(TIME, current, START, STOP)
