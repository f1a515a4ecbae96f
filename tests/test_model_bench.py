import math

import numpy
import pytest

from meas.benches import model, stimulus
from meas.sndr import sndr_db

FREQUENCY = numpy.logspace(4, 9.3, 213)


def two_pole_loop(unity_hz, second_hz, dc_gain=3000.0):
    s = 2j * math.pi * FREQUENCY
    first_hz = unity_hz / dc_gain
    return dc_gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def test_crossover_and_phase_margin_of_a_two_pole_loop():
    # 50 MHz unity-gain product and a second pole at 150 MHz cross over where
    # 50 / (f sqrt(1 + (f / 150)^2)) = 1
    crossing_mhz = 150 * math.sqrt((math.sqrt(1 + 4 * (50 / 150) ** 2) - 1) / 2)
    gbw_hz, pm_deg = model.crossover(FREQUENCY, two_pole_loop(50e6, 150e6))
    assert gbw_hz / 1e6 == pytest.approx(crossing_mhz, rel=0.01)
    assert pm_deg == pytest.approx(90 - math.degrees(math.atan(crossing_mhz / 150)), abs=0.3)


def test_loop_without_crossover_fails():
    with pytest.raises(model.BenchError):
        model.crossover(FREQUENCY, two_pole_loop(50e6, 150e6, dc_gain=0.5))


def test_crossing_of_a_ramp_either_way():
    time = numpy.linspace(0.0, 10.0, 101)
    assert model.crossing(time, 0.1 * time, 0.55, 0.0) == pytest.approx(5.5)
    assert model.crossing(time, 1 - 0.1 * time, 0.45, 0.0) == pytest.approx(5.5)
    with pytest.raises(model.BenchError):
        model.crossing(time, 0.1 * time, 2.0, 0.0)


def test_sine_of_codes_is_coherent_and_near_full_scale():
    codes = model.sine_codes()
    assert codes.min() >= 0 and codes.max() <= 255
    assert codes.max() - codes.min() >= 250
    assert sndr_db(codes, model.SINE_CYCLES) == pytest.approx(6.02 * 8 + 1.76 + 20 * math.log10(0.99), abs=0.3)


def test_host_file_holds_each_change(tmp_path):
    events, _ = stimulus.settle_schedule()
    model.host_file(tmp_path / "settle.host", events)
    lines = {int(line.split()[0]): line.split()[1:] for line in (tmp_path / "settle.host").read_text().splitlines()}
    assert lines[stimulus.SETTLE_UP] == ["1", "1", "1", "255"]
    assert lines[stimulus.SETTLE_UP + 1] == ["1", "1", "0", "255"]
    assert lines[stimulus.SETTLE_DOWN] == ["1", "1", "1", "0"]


# the model in Icarus, with parameters whose settling has a known answer

LEVEL_0 = 1.2144
SPAN = 0.975


def parameters(**changes):
    figures = {"shifter_ns": 0.0, "lag_ns": 1e-3, "sr_up_vus": 1e6, "sr_down_vus": 1e6, "gbw_low_mhz": 50.0,
               "pm_low_deg": 89.99, "gbw_high_mhz": 50.0, "pm_high_deg": 89.99, "offset_mv": 0.0,
               "vrefl_v": 1.2125, "clamp_ns": 10.0}
    figures.update(changes)
    return figures


def settle_times(folder, figures):
    levels = [LEVEL_0 + SPAN * code / 255 for code in range(256)]
    model.write_parameters(folder / model.PARAMETERS, figures, levels)
    model.compile_model(folder, {})
    events, end = stimulus.settle_schedule()
    return model.step_times(*model.model_run(folder, "settle", events, end, 50, {}))


def test_model_settles_with_the_pole_at_crossover(tmp_path):
    # a full-scale step changes segment, so the tap closes a cycle after the registering edge,
    # then a single pole at 50 MHz
    expected = stimulus.PERIOD_NS + math.log(SPAN / (0.5 / 256)) / (2 * math.pi * 50e6) * 1e9
    up, down = settle_times(tmp_path, parameters())
    assert up == pytest.approx(expected, abs=0.15)
    assert down == pytest.approx(expected, abs=0.15)


def test_model_slews_at_its_slew_rates(tmp_path):
    # with a fast loop, each step is a ramp at its own slew rate
    up, down = settle_times(tmp_path, parameters(sr_up_vus=50.0, sr_down_vus=25.0, gbw_low_mhz=5000.0,
                                                 gbw_high_mhz=5000.0))
    band = 0.5 / 256
    assert up == pytest.approx(stimulus.PERIOD_NS + (SPAN - band) / 0.050, abs=0.3)
    assert down == pytest.approx(stimulus.PERIOD_NS + (SPAN - band) / 0.025, abs=0.3)


def test_model_adds_the_shifter_delay(tmp_path):
    up, _ = settle_times(tmp_path, parameters())
    later, _ = settle_times(tmp_path, parameters(shifter_ns=2.0))
    assert later - up == pytest.approx(2.0, abs=0.1)


def test_model_stops_on_a_missing_key(tmp_path):
    levels = [LEVEL_0 + SPAN * code / 255 for code in range(256)]
    model.write_parameters(tmp_path / model.PARAMETERS, parameters(), levels)
    text = (tmp_path / model.PARAMETERS).read_text()
    (tmp_path / model.PARAMETERS).write_text("".join(line for line in text.splitlines(True)
                                                     if not line.startswith("lag_ns")))
    model.compile_model(tmp_path, {})
    events, end = stimulus.settle_schedule()
    with pytest.raises(model.BenchError):
        model.model_run(tmp_path, "settle", events, end, 50, {})


def test_model_stops_on_a_missing_level(tmp_path):
    levels = [LEVEL_0 + SPAN * code / 255 for code in range(256)]
    model.write_parameters(tmp_path / model.PARAMETERS, parameters(), levels)
    text = (tmp_path / model.PARAMETERS).read_text()
    (tmp_path / model.PARAMETERS).write_text(text.replace("level 128 ", "# level 128 "))
    model.compile_model(tmp_path, {})
    events, end = stimulus.settle_schedule()
    with pytest.raises(model.BenchError):
        model.model_run(tmp_path, "settle", events, end, 50, {})
