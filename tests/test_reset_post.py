import numpy
import pytest

from meas.benches import stimulus
from meas.benches.reset import rise_lsb

LSB = 1.0 / 256
# 10 ps grid over 300 ns; times in ns as the post script reads them
TIME = numpy.linspace(0.0, 300.0, 30001)
FALL, STOP = 100.0, 300.0


def reset_wave(level, bump, vrefl=1.2):
    """OUT held at `level` until FALL, a triangular bump of `bump` volts 3 ns later, then a 10 ns
    fall to VREFL from FALL + 5 ns."""
    decay = numpy.exp(-numpy.clip(TIME - FALL - 5, 0, None) / 10.0)
    wave = vrefl + (level - vrefl) * decay
    return wave + bump * numpy.clip(1 - numpy.abs(TIME - FALL - 3), 0, None)


@pytest.mark.parametrize("level", [1.2 + 255.5 * LSB, 1.2 + 128.5 * LSB])
def test_rise_above_the_level_before_the_reset(level):
    assert rise_lsb(TIME, reset_wave(level, 6 * LSB), FALL, STOP) == pytest.approx(6.0, abs=0.01)


def test_rises_of_two_sizes_in_both_orders():
    assert rise_lsb(TIME, reset_wave(2.2, 2 * LSB), FALL, STOP) < rise_lsb(TIME, reset_wave(2.2, 9 * LSB), FALL, STOP)
    assert rise_lsb(TIME, reset_wave(1.7, 9 * LSB), FALL, STOP) > rise_lsb(TIME, reset_wave(1.7, 2 * LSB), FALL, STOP)


def test_dip_is_not_a_rise():
    assert rise_lsb(TIME, reset_wave(2.2, -6 * LSB), FALL, STOP) == pytest.approx(0.0, abs=1e-9)


def test_rise_before_the_reset_is_left_out():
    wave = reset_wave(2.2, 0.0)
    wave += 8 * LSB * numpy.clip(1 - numpy.abs(TIME - 50), 0, None)
    assert rise_lsb(TIME, wave, FALL, STOP) == pytest.approx(0.0, abs=1e-9)


def test_output_that_does_not_fall_fails():
    with pytest.raises(ValueError, match="stays within"):
        rise_lsb(TIME, numpy.full_like(TIME, 2.2), FALL, STOP)


def test_garbled_or_short_record_fails():
    wave = reset_wave(2.2, 6 * LSB)
    wave[10100] = numpy.nan
    with pytest.raises(ValueError):
        rise_lsb(TIME, wave, FALL, STOP)
    with pytest.raises(ValueError):
        rise_lsb(TIME, reset_wave(2.2, 0.0), FALL, STOP + 10)
    with pytest.raises(ValueError):
        rise_lsb(TIME[:-1], reset_wave(2.2, 0.0), FALL, STOP)


def test_each_channel_is_reset_at_codes_255_and_128():
    resets = stimulus.reset_times()
    for column in (0, 1):
        assert sorted(reset[column] for reset in resets) == [128, 255]
    events, end = stimulus.reset_schedule()
    levels = stimulus.levels(events)
    for code_a, code_b, fall, release in resets:
        assert (fall, 0) in levels["rst_n"] and (release, 1) in levels["rst_n"]
        # RST_N falls between clock edges, well after the rising one
        assert 0.5 < fall % 1 < 1.0
        assert release <= end
    # the first reset comes once both channels have applied and settled their stored codes
    assert resets[0][2] > stimulus.RESET_EN + stimulus.APPLY_CYCLE + 10


def test_codes_before_each_reset_are_written_after_the_previous_release():
    events, _ = stimulus.reset_schedule()
    resets = stimulus.reset_times()
    for (_, _, _, release), (code_a, code_b, fall, _) in zip(resets, resets[1:]):
        written = {change["addr"]: change["code"] for cycle, change in events
                   if change.get("load") == 1 and release <= cycle < fall}
        assert written == {0: code_a, 1: code_b}
        # stored before the wake-up after the release applies them
        assert max(cycle for cycle, change in events
                   if change.get("load") == 1 and release <= cycle < fall) < release + stimulus.APPLY_CYCLE

