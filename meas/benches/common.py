"""Shared pieces of the whole-macro post scripts."""
import os
from pathlib import Path

import numpy

from meas import raw

LSB_V = 1.0 / 256


def waveforms(name):
    """The vectors of a bench's raw file in its run folder, times in ns."""
    vectors = raw.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.raw")
    vectors["time"] = vectors["time"] * 1e9
    return vectors


def value_at(time, values, at_ns):
    return float(numpy.interp(at_ns, time, values))


def mean_over(time, values, start_ns, stop_ns):
    """Time average of a waveform over a window, from its piecewise-linear shape."""
    inside = (time > start_ns) & (time < stop_ns)
    points = numpy.concatenate(([start_ns], time[inside], [stop_ns]))
    samples = numpy.interp(points, time, values)
    return float(numpy.trapezoid(samples, points) / (stop_ns - start_ns))


def first_crossing(time, values, level, after_ns=0.0):
    """First time after `after_ns` at which the waveform rises through `level`."""
    above = (values > level) & (time > after_ns)
    if not above.any():
        raise ValueError(f"the waveform never rises through {level:g} after {after_ns:g} ns")
    index = int(above.argmax())
    if index == 0:
        return float(time[0])
    return float(numpy.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))
