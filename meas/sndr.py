"""SNDR of a coherently sampled sine."""
import math
import operator

import numpy

# shortest record whose noise floor is spread over enough bins to be read
MIN_SAMPLES = 64
# A record k + d cycles long leaks about d squared of the signal into each neighbouring bin.
# Below 1e-7 (d under about 3e-4) the leakage sits far under any 12-bit noise floor.
LEAKAGE_LIMIT = 1e-7


def sndr_db(samples, cycles):
    """Signal against everything else but DC, for a record of exactly `cycles` periods.

    The record must be coherent: `cycles` and the length share no factor, and the bins
    beside the signal hold no leakage from a sine that is off its bin.
    """
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise ValueError(f"the record needs {MIN_SAMPLES} or more samples in one dimension")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("the record contains NaN or infinity")
    count = values.size
    try:
        cycles = operator.index(cycles)
    except TypeError as error:
        raise ValueError(f"cycles must be a whole number, not {cycles!r}") from error
    if not 0 < cycles < count / 2:
        raise ValueError(f"cycles must lie between 0 and {count / 2:g}")
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples repeat the same codes; they must share no factor")

    # one-sided power, every bin but DC
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0 or signal < power.max():
        raise ValueError(f"bin {cycles} is not the largest, so the sine is not where it was expected")
    neighbours = max(power[cycles - 1], power[cycles + 1]) if cycles + 1 < power.size else power[cycles - 1]
    if neighbours > LEAKAGE_LIMIT * signal:
        raise ValueError(f"the record is not coherent: the bins beside the sine hold "
                         f"{10 * math.log10(neighbours / signal):.1f} dB of it")

    rest = power.sum() - signal
    if rest <= 0:
        raise ValueError("the record holds the sine alone, so its SNDR is not finite")
    return float(10 * math.log10(signal / rest))
