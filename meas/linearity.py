"""DNL, endpoint INL and monotonicity of a DAC's output levels."""
import numpy


def _checked(levels):
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError(f"need at least 3 levels in one dimension, got shape {levels.shape}")
    if not numpy.all(numpy.isfinite(levels)):
        raise ValueError("levels contain NaN or infinity")
    if levels[-1] == levels[0]:
        raise ValueError("first and last levels are equal, so the LSB is zero")
    return levels


def lsb(levels):
    """LSB of the endpoint line, (last - first) / (N - 1); negative for a falling DAC."""
    levels = _checked(levels)
    return (levels[-1] - levels[0]) / (levels.size - 1)


def levels_to_lsb(levels):
    """Levels in endpoint LSB, measured from the first level."""
    levels = _checked(levels)
    return (levels - levels[0]) / lsb(levels)


def dnl(levels):
    """Step error in LSB; element i is the step from code i to code i + 1."""
    return numpy.diff(levels_to_lsb(levels)) - 1.0


def inl(levels):
    """Deviation in LSB from the line through the first and last levels."""
    in_lsb = levels_to_lsb(levels)
    return in_lsb - numpy.arange(in_lsb.size)


def monotonic(levels):
    """True when every step moves the same way as the endpoint line."""
    return bool(numpy.all(numpy.diff(levels_to_lsb(levels)) > 0))
