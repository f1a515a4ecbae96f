import re
from pathlib import Path

import numpy
import pytest

from meas.benches.settle import charge_pc, find_step, wrong_way_lsb, wrong_way_v
from meas.benches.stimulus import (SETTLE_FULL_DOWN, SETTLE_FULL_UP, SETTLE_MID_DOWN, SETTLE_MID_UP, SETTLE_QUIET,
                                   change_ns, edge_ns, settle_roles, settle_schedule, settle_steps)

# 10 ps grid over 400 ns; times in ns as the post script reads them
TIME = numpy.linspace(0.0, 400.0, 40001)
START, STOP = 100.0, 400.0


def step(low, high, bump=0.0):
    """A 1 V step at START, 10 ns time constant, with a triangular bump of `bump` volts at START + 2 ns."""
    response = 1 - numpy.exp(-numpy.clip(TIME - START - 5, 0, None) / 10.0)
    wave = low + (high - low) * response
    return wave + bump * numpy.clip(1 - numpy.abs(TIME - START - 2) / 2, 0, None)


def test_dip_of_a_rising_step():
    assert wrong_way_v(TIME, step(1.2, 2.2, bump=-0.020), START, STOP) == pytest.approx(0.020, abs=2e-4)


def test_rise_of_a_falling_step():
    assert wrong_way_v(TIME, step(2.2, 1.2, bump=0.030), START, STOP) == pytest.approx(0.030, abs=2e-4)


def test_excursion_along_the_step_is_not_counted():
    assert wrong_way_v(TIME, step(1.2, 2.2, bump=0.030), START, STOP) == pytest.approx(0.0, abs=1e-9)
    assert wrong_way_v(TIME, step(2.2, 1.2, bump=-0.020), START, STOP) == pytest.approx(0.0, abs=1e-9)


def test_no_step_fails():
    with pytest.raises(ValueError):
        wrong_way_v(TIME, numpy.full_like(TIME, 1.7), START, STOP)


def test_garbled_record_fails():
    wave = step(1.2, 2.2)
    wave[5000] = numpy.nan
    with pytest.raises(ValueError):
        wrong_way_v(TIME, wave, START, STOP)
    with pytest.raises(ValueError):
        wrong_way_v(TIME[:-1], step(1.2, 2.2), START, STOP)
    with pytest.raises(ValueError):
        wrong_way_v(TIME, step(1.2, 2.2), START, STOP + 10)


def pulse(amplitude_a, width_ns, at_ns=START + 10):
    """Settled branch current of a source delivering 125 uA, plus a rectangular pulse."""
    inside = (TIME >= at_ns) & (TIME < at_ns + width_ns)
    return -125e-6 + amplitude_a * inside


def test_charge_delivered():
    # 1 mA more for 2 ns is 2 pC delivered
    assert charge_pc(TIME, pulse(-1e-3, 2.0), START, STOP) == pytest.approx(2.0, rel=0.01)


def test_charge_taken_back_is_negative():
    assert charge_pc(TIME, pulse(0.5e-3, 2.0), START, STOP) == pytest.approx(-1.0, rel=0.01)


def test_charge_outside_the_window_is_left_out():
    assert charge_pc(TIME, pulse(-1e-3, 2.0, at_ns=START - 10), START, STOP) == pytest.approx(0.0, abs=1e-3)


def test_charge_of_a_garbled_record_fails():
    current = pulse(-1e-3, 2.0)
    current[100] = numpy.inf
    with pytest.raises(ValueError):
        charge_pc(TIME, current, START, STOP)


def schedule_wave(steps, bumps):
    """OUT over `steps` of the schedule's form, with a triangular wrong-way bump of `bumps[i]` LSB
    2 ns after step i's rising edge, and a 2 ns time constant towards each new level from 5 ns."""
    lsb = 1.0 / 256
    time = numpy.linspace(0.0, change_ns(steps[-1][3]), int(change_ns(steps[-1][3]) * 100) + 1)
    wave = numpy.full_like(time, 1.2)
    for (before, after, load_cycle, end_cycle), bump in zip(steps, bumps):
        start = edge_ns(load_cycle)
        inside = time >= start
        sign = 1 if after > before else -1
        level = 1.2 + before * lsb + (after - before) * lsb * (1 - numpy.exp(-numpy.clip(time[inside] - start - 5, 0, None) / 2.0))
        wave[inside] = level - sign * bump * lsb * numpy.clip(1 - numpy.abs(time[inside] - start - 2) / 0.5, 0, None)
    return time, wave


STEPS = [(0, 136, 10, 20), (136, 137, 20, 30), (137, 120, 30, 40)]


def test_mid_step_is_found_once():
    assert find_step(STEPS, 136, 137) == (136, 137, 20, 30)
    with pytest.raises(ValueError):
        find_step(STEPS, 137, 136)
    with pytest.raises(ValueError):
        find_step(STEPS + [(136, 137, 40, 50)], 136, 137)


def test_wrong_way_of_each_step():
    time, wave = schedule_wave(STEPS, [1.0, 3.0, 2.0])
    assert wrong_way_lsb(time, wave, STEPS) == pytest.approx([1.0, 3.0, 2.0], abs=0.02)
    time, wave = schedule_wave(STEPS, [3.0, 1.0, 2.0])
    assert wrong_way_lsb(time, wave, STEPS) == pytest.approx([3.0, 1.0, 2.0], abs=0.02)


def test_step_against_its_codes_fails():
    time, wave = schedule_wave(STEPS, [0.0, 0.0, 0.0])
    swapped = [(136, 0, 10, 20)] + STEPS[1:]
    with pytest.raises(ValueError):
        wrong_way_lsb(time, wave, swapped)


def test_one_lsb_step_that_did_not_happen_fails():
    time, wave = schedule_wave(STEPS, [0.0, 0.0, 0.0])
    assert wrong_way_lsb(time, wave, STEPS) == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)
    # a wave that stays at code 136 where the schedule asks for 137
    stuck = schedule_wave([(0, 136, 10, 20), (136, 136, 20, 30), (136, 120, 30, 40)], [0.0, 0.0, 0.0])[1]
    with pytest.raises(ValueError):
        wrong_way_lsb(time, stuck, STEPS)


def test_each_channel_steps_full_scale_then_mid_string():
    roles = settle_roles()
    assert list(roles) == ["a", "b"]
    for steps in roles.values():
        assert steps[0][:2] == SETTLE_FULL_UP
        assert steps[1][:2] == SETTLE_FULL_DOWN
        assert find_step(steps, *SETTLE_MID_UP)[2] > steps[1][2]
        assert find_step(steps, *SETTLE_MID_DOWN)[2] > steps[1][2]
        for (_, after, _, end), (before, _, load_cycle, _) in zip(steps, steps[1:]):
            assert after == before and end == load_cycle
        # every step changes segment, since the glitch figure is taken over all of them
        assert all(before // 16 != after // 16 for before, after, _, _ in steps)
    # B's steps start once A has finished
    assert roles["b"][0][2] > roles["a"][-1][3]


def test_other_channel_holds_mid_scale_while_one_steps():
    events, _ = settle_schedule()
    roles = settle_roles()
    for moving, quiet in (("a", "b"), ("b", "a")):
        first, last = roles[moving][0][2], roles[moving][-1][3]
        address = "ab".index(quiet)
        # the last code written to the quiet channel before the moving one starts, and none during its steps
        written = [(cycle, change["code"]) for cycle, change in events
                   if change.get("load") == 1 and change.get("addr") == address]
        before = [code for cycle, code in written if cycle < first]
        assert before[-1] == SETTLE_QUIET
        assert not [code for cycle, code in written if first <= cycle < last]


def test_deck_runs_to_the_end_of_the_schedule():
    deck = (Path(__file__).resolve().parents[1] / "bench" / "settle.sp").read_text()
    stops = re.findall(r"^tran \S+ (\S+)n", deck, re.MULTILINE)
    assert [float(stop) for stop in stops] == [change_ns(settle_steps()[-1][3])]
