import numpy
import pytest

from meas import linearity

CODES = 256
LSB_V = 1.0 / CODES


def ramp(step_code=None, step_lsb=0.0):
    """Ideal levels from 1.2 V, every level from step_code on moved by step_lsb."""
    levels = 1.2 + (numpy.arange(CODES) + 0.5) * LSB_V
    if step_code is not None:
        levels[step_code:] += step_lsb * LSB_V
    return levels


def test_ideal_ramp_is_clean():
    levels = ramp()
    assert numpy.abs(linearity.dnl(levels)).max() < 1e-9
    assert numpy.abs(linearity.inl(levels)).max() < 1e-9
    assert linearity.levels_to_lsb(levels)[-1] == pytest.approx(255)
    assert linearity.monotonic(levels)


def test_planted_step_size_and_code():
    step, code = 0.3, 100
    dnl = linearity.dnl(ramp(code, step))
    assert dnl.size == CODES - 1

    # the endpoint LSB grows by step / 255, which the other steps then lack
    endpoint_lsb = (255 + step) / 255
    worst = int(numpy.abs(dnl).argmax())
    assert worst + 1 == code
    assert dnl[worst] == pytest.approx((1 + step) / endpoint_lsb - 1, abs=1e-9)
    assert dnl[worst] == pytest.approx(0.2985, abs=1e-3)
    assert dnl[0] == pytest.approx(1 / endpoint_lsb - 1, abs=1e-9)


def test_planted_step_endpoint_inl():
    step, code = 0.3, 100
    inl = linearity.inl(ramp(code, step))
    assert inl[0] == pytest.approx(0, abs=1e-12)
    assert inl[-1] == pytest.approx(0, abs=1e-12)
    assert int(numpy.abs(inl).argmax()) == code
    assert inl[code] == pytest.approx(step * (255 - code) / (255 + step), abs=1e-9)
    assert inl[code - 1] == pytest.approx(-step * (code - 1) / (255 + step), abs=1e-9)


def test_negative_step_keeps_sign():
    dnl = linearity.dnl(ramp(40, -0.6))
    assert int(numpy.abs(dnl).argmax()) == 39
    assert dnl[39] == pytest.approx(0.4 / ((255 - 0.6) / 255) - 1, abs=1e-9)
    assert dnl[39] < -0.5
    assert linearity.monotonic(ramp(40, -0.6))


def test_missing_code_breaks_monotonic():
    levels = ramp(40, -1.2)
    assert not linearity.monotonic(levels)
    assert linearity.dnl(levels)[39] < -1


def test_falling_dac_reads_like_rising():
    levels = ramp(100, 0.3)
    rising = linearity.dnl(levels)
    falling = linearity.dnl(levels[::-1])
    assert falling == pytest.approx(rising[::-1], abs=1e-9)
    assert linearity.monotonic(levels[::-1])


@pytest.mark.parametrize("levels", [[1.0, 2.0], [], [[1.0, 2.0, 3.0]],
                                    [1.0, numpy.nan, 3.0], [1.0, numpy.inf, 3.0],
                                    [1.0, 1.5, 1.0]])
def test_bad_levels_fail(levels):
    for function in (linearity.dnl, linearity.inl, linearity.monotonic, linearity.levels_to_lsb):
        with pytest.raises(ValueError):
            function(levels)
