"""Pick the entry of largest magnitude."""
import math
from collections.abc import Mapping


def worst(values):
    """(key, value) of the largest absolute value; the first of equal ones wins.

    A sequence is keyed by index.
    """
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick from")
    best_key, best_value = None, None
    for key, value in items:
        number = float(value)
        if math.isnan(number):
            raise ValueError(f"value of {key!r} is NaN")
        if best_value is None or abs(number) > abs(best_value):
            best_key, best_value = key, value
    return best_key, best_value
