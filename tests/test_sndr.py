import math

import numpy
import pytest

from meas.sndr import sndr_db

COUNT = 1024
CYCLES = 103


def sine(cycles=CYCLES, count=COUNT, amplitude=1.0, phase=0.3):
    n = numpy.arange(count)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / count + phase)


def test_ideal_8_bit_at_full_scale():
    codes = numpy.clip(numpy.round(127.5 + sine(amplitude=127.5)), 0, 255)
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 8 + 1.76, abs=0.3)


def test_ideal_6_bit_is_12_db_lower():
    codes = numpy.clip(numpy.round(31.5 + sine(amplitude=31.5)), 0, 63)
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 6 + 1.76, abs=0.3)


def test_planted_third_harmonic():
    record = 1.7 + sine() + 0.01 * sine(cycles=3 * CYCLES, phase=1.0)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_planted_harmonic_twice_as_large():
    record = sine() + 0.02 * sine(cycles=2 * CYCLES)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0 - 20 * math.log10(2), abs=0.01)


def test_harmonic_that_aliases_is_counted():
    # the 5th harmonic of bin 103 folds to bin 1024 - 515 = 509
    record = sine() + 0.01 * sine(cycles=5 * CYCLES)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_dc_is_left_out():
    record = sine() + 0.01 * sine(cycles=3 * CYCLES)
    assert sndr_db(record + 5.0, CYCLES) == pytest.approx(sndr_db(record, CYCLES), abs=1e-6)


def test_record_that_is_not_coherent_fails():
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(sine(cycles=CYCLES + 0.3), CYCLES)
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(sine(cycles=CYCLES + 0.01), CYCLES)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(ValueError):
        sndr_db(sine(cycles=100), 100)


def test_sine_in_another_bin_fails():
    with pytest.raises(ValueError):
        sndr_db(sine(cycles=107), CYCLES)


def test_short_record_fails():
    with pytest.raises(ValueError):
        sndr_db(sine(cycles=13, count=32), 13)


def test_garbled_record_fails():
    record = sine()
    record[10] = numpy.nan
    with pytest.raises(ValueError):
        sndr_db(record, CYCLES)
    with pytest.raises(ValueError):
        sndr_db(record.reshape(32, 32), CYCLES)
    with pytest.raises(ValueError):
        sndr_db(sine(), 103.5)
