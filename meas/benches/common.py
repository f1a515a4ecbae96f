"""Shared pieces of the whole-macro post scripts."""
import os
import re
import sys
from pathlib import Path

import numpy

from meas import raw, worst

LSB_V = 1.0 / 256
CHANNELS = ("a", "b")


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


def vector(wave, name):
    """One vector of a raw file as floats, which must be there and finite."""
    if name not in wave:
        raise ValueError(f"the raw file lacks {name}")
    values = numpy.asarray(wave[name], dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} is empty or holds NaN or infinity")
    return values


def clamp_hold_lsb(time, clamp, clamp_high, out, vrefl, after_ns=None):
    """Largest distance of OUT from VREFL, in LSB, over the samples where the clamp is closed.

    The clamp counts as closed where its gate is above half of `clamp_high` (a level, or a
    vector such as VDDA for the shifted gate). `after_ns` skips an early part of the record.
    """
    vectors = [numpy.asarray(v, dtype=float) for v in (time, clamp, out, vrefl)]
    level = numpy.broadcast_to(numpy.asarray(clamp_high, dtype=float), vectors[0].shape)
    if len({v.shape for v in vectors}) != 1 or vectors[0].ndim != 1:
        raise ValueError("time, clamp, out and vrefl differ in length")
    time, clamp, out, vrefl = vectors
    if time.size < 2 or not all(numpy.all(numpy.isfinite(v)) for v in (*vectors, level)):
        raise ValueError("the clamp record is empty or holds NaN or infinity")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("the clamp record's time runs backwards")
    closed = clamp > level / 2
    if after_ns is not None:
        closed &= time >= after_ns
    if not closed.any():
        raise ValueError("the clamp is never closed in the record")
    return float(numpy.abs(out[closed] - vrefl[closed]).max() / LSB_V)


def print_worse(name, figures, digits=4):
    """Each channel's figure as NAME_a and NAME_b, then the worse (larger) one as NAME."""
    for channel in CHANNELS:
        if channel not in figures:
            raise ValueError(f"{name} lacks channel {channel.upper()}")
    for channel in CHANNELS:
        print(f"{name}_{channel} = {figures[channel]:.{digits}f}")
    channel, value = worst.worst({channel: figures[channel] for channel in CHANNELS})
    print(f"{name} = {value:.{digits}f}")
    return channel, value


# The harness brings the supplies up from zero (VDDA by 10 ns, VDDD by 14 ns) and releases RST_N at
# 20 ns, and code zero's switches can first close on the falling edge at 30 ns. The clamp hold is judged
# from there, because the harness's 10 ns power-up stands in for an operating point and is still
# ringing on VREFL before then; the supply bench reads a real VDDA ramp.
POWERED_NS = 30.0


def print_clamp_hold(wave, after_ns=POWERED_NS):
    """clamp_lsb of a whole-macro bench, each channel's shifted clamp gate against VDDA, from the
    end of the harness's power-up."""
    figures = {channel: clamp_hold_lsb(wave["time"], vector(wave, f"v(xdut.clamp_on_{channel})"),
                                       vector(wave, "v(vdda)"), vector(wave, f"v(out{channel})"),
                                       vector(wave, "v(vrefl)"), after_ns)
               for channel in CHANNELS}
    print_worse("clamp_lsb", figures)


def run_seconds(log_text):
    """ngspice's analysis time from its log (the deck's rusage line), or None if it is not there."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log_text, re.MULTILINE)
    return float(found[-1]) if found else None


def print_run_time():
    """The simulator's analysis time as sim_s, for the run-time budget; a note if the log lacks it."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    seconds = run_seconds(path.read_text(errors="replace")) if path.exists() else None
    if seconds is None:
        print(f"note: no analysis time in {path}", file=sys.stderr)
    else:
        print(f"sim_s = {seconds:.1f}")
