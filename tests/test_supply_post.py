import numpy
import pytest

from meas.benches.supply import high_count, mean_in, ramp_figures, supply_ua

TIME = numpy.linspace(0.0, 8000.0, 8001)


def record():
    """VDDA at 3.3 V, the pin drawing 0.25 uA, the IBIAS sources delivering 0.5 and 0.125 uA, two gates high."""
    wave = {"time": TIME, "v(vdda)": numpy.full_like(TIME, 3.3), "i(vvdda)": numpy.full_like(TIME, -0.25e-6),
            "i(vibias_a)": numpy.full_like(TIME, 0.5e-6), "i(vibias_b)": numpy.full_like(TIME, 0.125e-6)}
    for node, level in enumerate([3.3, 0.0, 3.3, 1.0]):
        wave[f"v(g{node})"] = numpy.full_like(TIME, level)
    return wave


def test_supply_current_adds_both_bias_sources():
    assert supply_ua(record(), (3000.0, 4000.0)) == pytest.approx(0.875, rel=1e-6)


def test_missing_bias_source_fails():
    wave = record()
    del wave["i(vibias_b)"]
    with pytest.raises(ValueError):
        supply_ua(wave, (3000.0, 4000.0))


def test_high_gates_are_counted():
    names = [f"v(g{node})" for node in range(4)]
    assert high_count(record(), names, (3000.0, 4000.0)) == 2


def test_a_gate_that_rises_late_in_the_window_is_not_counted():
    wave = record()
    wave["v(g1)"] = numpy.where(TIME > 3900.0, 3.3, 0.0)
    assert high_count(wave, ["v(g1)"], (3000.0, 4000.0)) == 0
    assert high_count(wave, ["v(g1)"], (3900.0, 4000.0)) == 1


def test_missing_vector_fails():
    with pytest.raises(ValueError):
        high_count(record(), ["v(g9)"], (3000.0, 4000.0))


def test_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        mean_in(record(), "i(vvdda)", (7000.0, 9000.0))


def test_garbled_vector_fails():
    wave = record()
    wave["i(vvdda)"][10] = numpy.nan
    with pytest.raises(ValueError):
        supply_ua(wave, (0.0, 1000.0))


def ramp_record(gap_v):
    """VDDA rising to 3.3 V over 1 us, VREFL at 1.2 V, OUT gap_v above it until VDDA passes 1.5 V."""
    vdda = numpy.clip(TIME / 1000.0, 0.0, 1.0) * 3.3
    vrefl = numpy.full_like(TIME, 1.2)
    return {"time": TIME, "v(vdda)": vdda, "v(vrefl)": vrefl, "v(outa)": vrefl + numpy.where(vdda < 1.5, gap_v, 0.0)}


def test_ramp_distance_and_the_vdda_that_holds_out():
    above_mv, below_mv, held_v = ramp_figures(ramp_record(0.2), "a")
    assert above_mv == pytest.approx(200.0)
    assert below_mv == 0.0
    assert held_v == pytest.approx(1.5, abs=0.01)


def test_out_below_vrefl_is_read_apart():
    above_mv, below_mv, _ = ramp_figures(ramp_record(-0.15), "a")
    assert above_mv == 0.0
    assert below_mv == pytest.approx(150.0)


def test_out_held_through_the_whole_ramp():
    above_mv, below_mv, held_v = ramp_figures(ramp_record(0.0), "a")
    assert above_mv == below_mv == 0.0
    assert held_v == 0.0


def test_out_never_held_gives_the_top_of_the_ramp():
    wave = ramp_record(0.0)
    wave["v(outa)"] = wave["v(vrefl)"] + 0.02
    _, _, held_v = ramp_figures(wave, "a")
    assert held_v == pytest.approx(3.3)
