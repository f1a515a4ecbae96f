import math

import pytest

from meas.worst import worst


def test_larger_negative_before_positive():
    assert worst([-0.5, 0.3]) == (0, -0.5)
    assert worst({"code_15": -0.5, "code_240": 0.3}) == ("code_15", -0.5)


def test_positive_after_larger_negative():
    assert worst([0.3, -0.5]) == (1, -0.5)
    assert worst({"code_240": 0.3, "code_15": -0.5}) == ("code_15", -0.5)


def test_larger_positive_either_side():
    assert worst([-0.3, 0.5]) == (1, 0.5)
    assert worst([0.5, -0.3]) == (0, 0.5)
    assert worst({"slow_cold": 0.5, "fast_hot": -0.3}) == ("slow_cold", 0.5)
    assert worst({"fast_hot": -0.3, "slow_cold": 0.5}) == ("slow_cold", 0.5)


def test_ties_keep_the_first():
    assert worst([0.4, -0.4, 0.4]) == (0, 0.4)
    assert worst([-0.4, 0.4]) == (0, -0.4)
    assert worst({"b": 0.2, "a": -0.2}) == ("b", 0.2)


def test_keeps_the_value_unchanged():
    key, value = worst((1, -7, 3))
    assert (key, value) == (1, -7)
    assert isinstance(value, int)


@pytest.mark.parametrize("values", [[], {}, (), [0.1, math.nan], {"a": math.nan}])
def test_empty_or_nan_fails(values):
    with pytest.raises(ValueError):
        worst(values)
