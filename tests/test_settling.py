import math

import numpy
import pytest

from meas.settling import settling_time

TAU = 10e-9
STEP_AT = 20e-9
BAND = 1e-3


def first_order(rising, points=20001):
    """A 1 V first-order step at STEP_AT, sampled every 10 ps."""
    t = numpy.linspace(0, 200e-9, points)
    response = 1 - numpy.exp(-numpy.clip(t - STEP_AT, 0, None) / TAU)
    if rising:
        return t, 1.2 + response
    return t, 2.2 - response


def test_rising_step():
    t, v = first_order(rising=True)
    expected = TAU * math.log(1.0 / BAND)
    assert settling_time(t, v, STEP_AT, 2.2, BAND) == pytest.approx(expected, rel=0.01)


def test_falling_step():
    t, v = first_order(rising=False)
    expected = TAU * math.log(1.0 / BAND)
    assert settling_time(t, v, STEP_AT, 1.2, BAND) == pytest.approx(expected, rel=0.01)


def test_start_is_the_reference():
    t, v = first_order(rising=True)
    later = settling_time(t, v, STEP_AT - 5e-9, 2.2, BAND)
    assert later == pytest.approx(TAU * math.log(1.0 / BAND) + 5e-9, rel=0.01)


def test_wider_band_is_quicker():
    t, v = first_order(rising=True)
    assert settling_time(t, v, STEP_AT, 2.2, 10 * BAND) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_ringing_counts_the_last_exit():
    t = numpy.linspace(0, 200e-9, 20001)
    ringing = 2.2 - numpy.exp(-t / 20e-9) * numpy.cos(2 * numpy.pi * t / 20e-9)
    result = settling_time(t, ringing, 0.0, 2.2, BAND)
    after = t > result + 1e-10
    assert numpy.all(numpy.abs(ringing[after] - 2.2) <= BAND)
    assert abs(ringing[numpy.searchsorted(t, result) - 2] - 2.2) > BAND * 0.9


def test_already_settled_is_zero():
    t = numpy.linspace(0, 1e-6, 101)
    assert settling_time(t, numpy.full(t.size, 1.7), 0.1e-6, 1.7, BAND) == 0.0


def test_never_settles_fails():
    t, v = first_order(rising=True, points=2001)
    short = t < 40e-9
    with pytest.raises(ValueError):
        settling_time(t[short], v[short], STEP_AT, 2.2, BAND)


def test_wrong_final_fails():
    t, v = first_order(rising=True)
    with pytest.raises(ValueError):
        settling_time(t, v, STEP_AT, 1.2, BAND)


@pytest.mark.parametrize("change", ["length", "order", "nan", "band", "start"])
def test_inconsistent_inputs_fail(change):
    t, v = first_order(rising=True, points=201)
    start, band = STEP_AT, BAND
    if change == "length":
        v = v[:-1]
    elif change == "order":
        t = t[::-1]
    elif change == "nan":
        v = v.copy()
        v[50] = numpy.nan
    elif change == "band":
        band = -BAND
    elif change == "start":
        start = 1e-6
    with pytest.raises(ValueError):
        settling_time(t, v, start, 2.2, band)
