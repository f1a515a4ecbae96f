"""Settling time of a step into an error band."""
import numpy


def record(t, v):
    """A waveform as float arrays, refused if it is not one finite record on a strictly rising time axis."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional, of equal length, with two or more points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("t or v contains NaN or infinity")
    if not numpy.all(numpy.diff(t) > 0):
        raise ValueError("t must rise strictly")
    return t, v


def settling_time(t, v, t_start, final, band):
    """Time from t_start until v last leaves final +/- band, rising or falling."""
    t, v = record(t, v)
    if not (numpy.isfinite(final) and numpy.isfinite(band) and band > 0):
        raise ValueError(f"final {final} and band {band} must be finite, with band > 0")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start} lies outside the record {t[0]} to {t[-1]}")

    # The record is cut at t_start, with the waveform interpolated there.
    after = t > t_start
    times = numpy.concatenate(([t_start], t[after]))
    values = numpy.concatenate(([numpy.interp(t_start, t, v)], v[after]))
    error = values - final

    outside = numpy.flatnonzero(numpy.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise ValueError("the waveform is outside the band at the end of the record")

    # crossing into the band
    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_start)
