import numpy
import pytest

from meas.benches import stimulus
from meas.benches.crosstalk import excursion_lsb, quiet_tap_edge, recovery_ns

LSB = 1.0 / 256
# 10 ps grid over 300 ns; times in ns as the post script reads them
TIME = numpy.linspace(0.0, 300.0, 30001)
START, STOP = 100.0, 300.0


def quiet(level=1.7, bump=0.0, shift=0.0, at_ns=START + 8):
    """A held output with a triangular bump of `bump` volts at `at_ns` and a settled change of `shift`
    volts, reached with a 3 ns time constant from START + 20 ns."""
    wave = level + shift * (1 - numpy.exp(-numpy.clip(TIME - START - 20, 0, None) / 3.0))
    return wave + bump * numpy.clip(1 - numpy.abs(TIME - at_ns), 0, None)


def test_peak_and_settled_change():
    peak, shift = excursion_lsb(TIME, quiet(bump=3 * LSB, shift=0.5 * LSB), START, STOP)
    assert peak == pytest.approx(3.0, abs=0.01)
    assert shift == pytest.approx(0.5, abs=0.01)


def test_dip_counts_as_much_as_a_rise():
    peak, _ = excursion_lsb(TIME, quiet(bump=-1.5 * LSB), START, STOP)
    assert peak == pytest.approx(1.5, abs=0.01)


def test_settled_change_is_the_larger_figure_when_there_is_no_bump():
    peak, shift = excursion_lsb(TIME, quiet(shift=-0.3 * LSB), START, STOP)
    assert shift == pytest.approx(0.3, abs=0.005)
    assert peak == pytest.approx(0.3, abs=0.005)


def test_bump_before_the_window_is_left_out():
    peak, shift = excursion_lsb(TIME, quiet(bump=5 * LSB, at_ns=START - 50), START, STOP)
    assert peak == pytest.approx(0.0, abs=1e-6)
    assert shift == pytest.approx(0.0, abs=1e-6)


def test_garbled_or_short_record_fails():
    wave = quiet()
    wave[12000] = numpy.nan
    with pytest.raises(ValueError):
        excursion_lsb(TIME, wave, START, STOP)
    with pytest.raises(ValueError):
        excursion_lsb(TIME, quiet(), START, STOP + 20)
    with pytest.raises(ValueError):
        excursion_lsb(TIME, quiet(), 10.0, STOP)
    with pytest.raises(ValueError):
        excursion_lsb(TIME[:-1], quiet(), START, STOP)


def coarse(jump_v, tau_ns, switch_ns=START):
    """A coarse node kicked by `jump_v` at switch_ns, returning with time constant tau_ns."""
    return 1.7 + jump_v * numpy.exp(-numpy.clip(TIME - switch_ns, 0, None) / tau_ns) * (TIME >= switch_ns)


def test_recovery_of_a_known_time_constant():
    # 90 mV back to a quarter LSB with 2 ns: 2 ln(0.090 / 0.25 LSB) = 9.16 ns
    expected = 2.0 * numpy.log(0.090 / (0.25 * LSB))
    assert recovery_ns(TIME, coarse(0.090, 2.0), START, STOP) == pytest.approx(expected, abs=0.02)
    assert recovery_ns(TIME, coarse(-0.090, 4.0), START, STOP) == pytest.approx(2 * expected, abs=0.04)


def test_node_that_never_moves_recovers_at_once():
    assert recovery_ns(TIME, coarse(0.0, 2.0), START, STOP) == pytest.approx(0.0)


def test_recovery_of_a_garbled_record_fails():
    node = coarse(0.090, 2.0)
    node[10500] = numpy.inf
    with pytest.raises(ValueError):
        recovery_ns(TIME, node, START, STOP)
    with pytest.raises(ValueError):
        recovery_ns(TIME, coarse(0.090, 2.0), START, STOP + 5)


@pytest.mark.parametrize("recovery, edge", [(0.0, 1), (4.9, 1), (5.1, 2), (11.0, 2), (15.0, 2), (15.2, 3)])
def test_quiet_tap_edge(recovery, edge):
    assert quiet_tap_edge(recovery) == edge


def test_quiet_tap_edge_refuses_a_bad_recovery():
    with pytest.raises(ValueError):
        quiet_tap_edge(float("nan"))
    with pytest.raises(ValueError):
        quiet_tap_edge(-1.0)


def written(events, channel):
    address = stimulus.CHANNELS.index(channel)
    return [(cycle, change["code"]) for cycle, change in events
            if change.get("load") == 1 and change.get("addr") == address]


def code_at(events, channel, cycle):
    codes = [code for at, code in written(events, channel) if at < cycle]
    return codes[-1]


def test_quiet_channel_holds_mid_scale_through_the_other_channel_steps():
    events, _ = stimulus.crosstalk_schedule()
    for moving, steps in stimulus.crosstalk_steps().items():
        quiet_channel = "b" if moving == "a" else "a"
        first, last = steps[0][2], steps[-1][3]
        assert code_at(events, quiet_channel, first) == stimulus.CROSSTALK_QUIET
        assert not [code for cycle, code in written(events, quiet_channel) if first <= cycle < last]
        moves = [(before, after) for before, after, _, _ in steps]
        assert (0, 255) in moves and (255, 0) in moves
        # onto, off and inside the quiet channel's own segment
        segment = stimulus.CROSSTALK_QUIET // 16
        assert any(before // 16 != segment and after // 16 == segment for before, after in moves)
        assert any(before // 16 == segment and after // 16 != segment for before, after in moves)
        assert any(before // 16 == segment == after // 16 for before, after in moves)
        # each step's code is the one written
        for before, after, cycle, _ in steps:
            assert (cycle, after) in written(events, moving)


def test_holding_channel_sits_in_the_lowest_segment_through_the_other_mode_changes():
    events, _ = stimulus.crosstalk_schedule()
    modes = stimulus.crosstalk_modes()
    assert sorted((channel, mode) for channel, mode, _, _ in modes) == [
        ("a", "pdown"), ("a", "wake"), ("b", "pdown"), ("b", "wake")]
    for changing, mode, start, end in modes:
        holding = "b" if changing == "a" else "a"
        assert code_at(events, holding, start) // 16 == 0
        assert not [code for cycle, code in written(events, holding) if start - 10 <= cycle < end]
        level = 0 if mode == "pdown" else 1
        assert (start, {f"en{changing}": level}) in events



def test_steps_onto_mid_string_taps_are_held_as_long_as_timed_steps():
    timed = stimulus.SETTLE_STEPS[0][1]
    for steps in stimulus.crosstalk_steps().values():
        for _, after, load_cycle, end_cycle in steps:
            if after % 16 in (7, 8):
                assert end_cycle - load_cycle >= timed
            else:
                assert end_cycle - load_cycle >= stimulus.CROSSTALK_HOLD


def test_recovery_over_full_scale_steps_and_over_every_segment_change():
    from meas.benches.crosstalk import COARSE_NODES, recovery_figures
    time = numpy.linspace(0.0, 400.0, 40001)
    steps = {"a": [(255, 0, 10, 20), (0, 136, 20, 33), (136, 137, 33, 40)]}
    jumps = [(stimulus.switch_ns(10), 2.0), (stimulus.switch_ns(20), 4.0), (stimulus.switch_ns(33), 8.0)]
    node = numpy.full_like(time, 1.7)
    for at_ns, tau_ns in jumps:
        node += 0.090 * numpy.exp(-numpy.clip(time - at_ns, 0, None) / tau_ns) * (time >= at_ns)
    wave = {"time": time}
    for index, name in enumerate(COARSE_NODES):
        # the middle node recovers slowest
        wave[f"v(xdut.xladder.{name})"] = node if index == 2 else 1.7 + (node - 1.7) / 2
    full_scale, any_change = recovery_figures(wave, steps)
    expected = numpy.log(0.090 / (0.25 * LSB))
    assert full_scale == pytest.approx(2.0 * expected, abs=0.05)
    # the tap change inside segment 8 is not a segment change, so its slower recovery is left out
    assert any_change == pytest.approx(4.0 * expected, abs=0.05)
