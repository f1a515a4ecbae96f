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
    events, _ = stimulus.model_schedule()
    model.host_file(tmp_path / "steps.host", events)
    lines = {int(line.split()[0]): line.split()[1:] for line in (tmp_path / "steps.host").read_text().splitlines()}
    assert lines[stimulus.MODEL_UP] == ["1", "1", "0", "1", "0", "255"]
    assert lines[stimulus.MODEL_UP + 1] == ["1", "1", "0", "0", "0", "255"]
    assert lines[stimulus.MODEL_DOWN] == ["1", "1", "0", "1", "0", "0"]
    assert lines[stimulus.MODEL_MID] == ["1", "1", "0", "1", "0", str(stimulus.MODEL_MID_CODE)]


# tap resistance, lags and the clamp's fight from block waveforms

def test_tap_resistance_from_the_test_current():
    resistance = numpy.linspace(4e3, 46e3, 256)
    levels = numpy.linspace(1.2, 2.2, 256)
    found = model.tap_resistance(levels, levels + 0.1e-6 * resistance, 0.1e-6)
    assert found == pytest.approx(resistance, rel=1e-9)


def test_tap_resistance_refuses_a_short_sweep_or_a_bus_that_falls():
    levels = numpy.linspace(1.2, 2.2, 256)
    with pytest.raises(model.BenchError):
        model.tap_resistance(levels[:255], levels[:255] + 1e-3, 0.1e-6)
    loaded = levels + 1e-3
    loaded[7] = levels[7] - 1e-4
    with pytest.raises(model.BenchError):
        model.tap_resistance(levels, loaded, 0.1e-6)


def impedance_text(tau_ns, resistance=20e3, frequency=model.STRING_HZ):
    z = resistance / (1 + 2j * math.pi * frequency * tau_ns * 1e-9)
    return f" {frequency:.10e}  {z.real:.10e} {z.imag:.10e} \n"


def test_string_time_of_a_single_pole():
    text = "".join(impedance_text(1.0 + 0.1 * index) for index in range(len(model.STRING_CODES)))
    sampled = model.string_times(text)
    assert list(sampled) == model.STRING_CODES
    assert sampled[model.STRING_CODES[0]] == pytest.approx(1.0, rel=1e-6)
    assert sampled[model.STRING_CODES[-1]] == pytest.approx(1.0 + 0.1 * (len(model.STRING_CODES) - 1), rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[:1],
    lambda lines: lines[:3] + [" 1.0e+06 2.0e+04 oops\n"] + lines[4:],
    lambda lines: lines[:3] + [" 1.0e+06 2.0e+04\n"] + lines[4:],
    lambda lines: lines[:3] + [impedance_text(1.0, frequency=1e5)] + lines[4:],
    lambda lines: lines[:3] + [impedance_text(-1.0)] + lines[4:],
    lambda lines: [],
], ids=["short", "long", "garbled", "missing column", "other frequency", "inductive", "empty"])
def test_string_time_refuses_bad_impedances(edit):
    lines = [impedance_text(2.0) for _ in model.STRING_CODES]
    with pytest.raises(model.BenchError):
        model.string_times("".join(edit(lines)))


def test_string_lags_follow_the_middle_segment_and_the_coarse_shift():
    # any shape along the fine string, plus a shift linear in the segment, is met exactly
    def tau(code):
        segment, fine = divmod(code, 16)
        return 1.0 + 4.0 * math.sin(math.pi * (fine + 0.5) / 16) + 0.05 * segment + 0.01 * segment * fine

    lags = model.string_lags({code: tau(code) for code in model.STRING_CODES})
    assert len(lags) == 256
    assert lags == pytest.approx([tau(code) for code in range(256)], rel=1e-9)


def test_string_lags_need_every_sampled_code():
    sampled = {code: 1.0 for code in model.STRING_CODES}
    del sampled[136]
    with pytest.raises(model.BenchError):
        model.string_lags(sampled)


def test_input_capacitance_beyond_the_string():
    # 2.5 ns onto 15 kohm, of which the string holds 1.0 ns, leaves 100 fF
    resistance = numpy.full(256, 40e3)
    resistance[255] = 15e3
    strings = [5.0] * 255 + [1.0]
    assert model.input_capacitance(resistance, strings, 2.5) == pytest.approx(100.0)
    with pytest.raises(model.BenchError):
        model.input_capacitance(resistance, strings, 0.9)


def fight_waves(held, current_before, current_after):
    time_ns = numpy.arange(0.0, model.STEP_END_NS, 0.5)
    fighting = (time_ns > model.FIGHT_NS) & (time_ns <= model.POWER_DOWN_NS)
    out = numpy.where(fighting, held, 2.0)
    vrefl = numpy.where(fighting, 1.202, 1.201)
    current = numpy.where(fighting, current_after, current_before)
    return time_ns, out, vrefl, current


def test_fight_gives_clamp_and_buffer_resistance():
    # 20 uA more into VREFL with OUT 2 mV below its driven 2.0 V, 0.796 V above VREFL
    figures = model.fight(*fight_waves(1.998, 3.6e-3, 3.62e-3))
    assert figures["clamp_ohm"] == pytest.approx(0.796 / 20e-6, rel=1e-6)
    assert figures["buffer_ohm"] == pytest.approx(0.002 / 20e-6, rel=1e-6)


def test_fight_without_clamp_current_or_with_out_rising_fails():
    with pytest.raises(model.BenchError):
        model.fight(*fight_waves(1.998, 3.6e-3, 3.6e-3))
    with pytest.raises(model.BenchError):
        model.fight(*fight_waves(2.01, 3.6e-3, 3.62e-3))


def test_error_takes_the_worst_step_in_either_order():
    assert model.error_pct([55.0, 40.0], [50.0, 50.0]) == pytest.approx(20.0)
    assert model.error_pct([40.0, 55.0], [50.0, 50.0]) == pytest.approx(20.0)
    assert model.error_pct([60.0], [50.0]) == pytest.approx(20.0)
    with pytest.raises(model.BenchError):
        model.error_pct([], [])
    with pytest.raises(model.BenchError):
        model.error_pct([50.0, 50.0], [50.0])


# the model in Icarus, with parameters whose settling has a known answer

LEVEL_0 = 1.2144
SPAN = 0.975


LEVELS = [LEVEL_0 + SPAN * code / 255 for code in range(256)]
FAST_STRINGS = [1e-3] * 256
SOURCES = [10e3] * 256


def parameters(**changes):
    figures = {"shifter_ns": 0.0, "sr_up_vus": 1e6, "sr_down_vus": 1e6, "gbw_low_mhz": 50.0,
               "pm_low_deg": 89.99, "gbw_high_mhz": 50.0, "pm_high_deg": 89.99, "offset_mv": 0.0,
               "vrefl_v": 1.2125, "clamp_ns": 10.0, "clamp_ohm": 3000.0, "buffer_ohm": 0.0, "input_ff": 0.0,
               "fine_load_ratio": 0.0}
    figures.update(changes)
    return figures


def settle_times(folder, figures, strings=FAST_STRINGS, sources=SOURCES):
    model.write_parameters(folder / model.PARAMETERS, figures, LEVELS, strings, sources)
    model.compile_model(folder, {})
    events, end = stimulus.model_schedule()
    return model.step_times(*model.model_run(folder, "steps", events, end, 50, {})[:2])


def test_model_settles_with_the_pole_at_crossover(tmp_path):
    # a full-scale step changes segment, so the tap closes a cycle after the registering edge,
    # then a single pole at 50 MHz
    expected = stimulus.PERIOD_NS + math.log(SPAN / (0.5 / 256)) / (2 * math.pi * 50e6) * 1e9
    up, down, mid = settle_times(tmp_path, parameters())
    assert up == pytest.approx(expected, abs=0.15)
    assert down == pytest.approx(expected, abs=0.15)
    mid_span = SPAN * stimulus.MODEL_MID_CODE / 255
    assert mid == pytest.approx(expected - math.log(SPAN / mid_span) / (2 * math.pi * 50e6) * 1e9, abs=0.15)


def test_model_lags_each_code_by_its_own_constant(tmp_path):
    # a fast loop behind a 10 ns tap bus at the mid-string code alone: 6 ns of string and 20 kohm into 200 fF
    strings, sources = list(FAST_STRINGS), list(SOURCES)
    strings[stimulus.MODEL_MID_CODE] = 6.0
    sources[stimulus.MODEL_MID_CODE] = 20e3
    sources[0] = sources[255] = 1.0
    figures = parameters(gbw_low_mhz=5000.0, gbw_high_mhz=5000.0, input_ff=200.0)
    up, _, mid = settle_times(tmp_path, figures, strings, sources)
    mid_span = SPAN * stimulus.MODEL_MID_CODE / 255
    loop_ns = math.log(SPAN / (0.5 / 256)) / (2 * math.pi * 5e9) * 1e9
    assert up == pytest.approx(stimulus.PERIOD_NS + loop_ns, abs=0.15)
    assert mid == pytest.approx(stimulus.PERIOD_NS + 10.0 * math.log(mid_span / (0.5 / 256)), abs=0.3)


def test_model_slews_at_its_slew_rates(tmp_path):
    # with a fast loop, each step is a ramp at its own slew rate
    up, down, _ = settle_times(tmp_path, parameters(sr_up_vus=50.0, sr_down_vus=25.0, gbw_low_mhz=5000.0,
                                                 gbw_high_mhz=5000.0))
    band = 0.5 / 256
    assert up == pytest.approx(stimulus.PERIOD_NS + (SPAN - band) / 0.050, abs=0.3)
    assert down == pytest.approx(stimulus.PERIOD_NS + (SPAN - band) / 0.025, abs=0.3)


def test_model_adds_the_shifter_delay(tmp_path):
    up, _, _ = settle_times(tmp_path, parameters())
    later, _, _ = settle_times(tmp_path, parameters(shifter_ns=2.0))
    assert later - up == pytest.approx(2.0, abs=0.1)


def run_with_parameter_text(folder, edit):
    model.write_parameters(folder / model.PARAMETERS, parameters(), LEVELS, FAST_STRINGS, SOURCES)
    text = (folder / model.PARAMETERS).read_text()
    (folder / model.PARAMETERS).write_text(edit(text))
    model.compile_model(folder, {})
    events, end = stimulus.model_schedule()
    return model.model_run(folder, "steps", events, end, 50, {})


@pytest.mark.parametrize("edit", [
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("clamp_ohm")),
    lambda text: text.replace("level 128 ", "# level 128 "),
    lambda text: text.replace("string 136 ", "# string 136 "),
    lambda text: text.replace("source 136 ", "# source 136 "),
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("input_ff")),
    lambda text: text + "buffer_ohm 5\n",
    lambda text: text + "input_ff 5\n",
    lambda text: text + "level 7 1.3\n",
    lambda text: text + "string 7 3.0\n",
    lambda text: text + "source 7 3000\n",
    lambda text: text.replace("string 9 0.001", "string 9 0"),
    lambda text: text.replace("source 9 10000", "source 9 0"),
], ids=["missing key", "missing level", "missing string", "missing source", "missing input", "doubled key",
        "doubled input", "doubled level", "doubled string", "doubled source", "zero string", "zero source"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, edit):
    with pytest.raises(model.BenchError):
        run_with_parameter_text(tmp_path, edit)


def test_parameter_file_as_written_runs(tmp_path):
    time_ns, *_ = run_with_parameter_text(tmp_path, lambda text: text)
    assert time_ns[-1] >= stimulus.MODEL_END * stimulus.PERIOD_NS - 0.05


# the clamp against the buffer in wake-up: the buffer turns on 8 edges after the one that registers EN,
# the clamp opens 10 edges later, and code 0 stays selected until the edge after that

def wake_out(folder, **changes):
    figures = parameters(vrefl_v=1.0, clamp_ns=2.0, **changes)
    model.write_parameters(folder / model.PARAMETERS, figures, LEVELS, FAST_STRINGS, SOURCES)
    model.compile_model(folder, {})
    events, end = stimulus.wake_schedule()
    time_ns, out, *_ = model.model_run(folder, "wake", events, end, 50, {})
    fighting = numpy.interp(stimulus.edge_ns(stimulus.WAKE_EN + 18) - 1.0, time_ns, out)
    clamped = numpy.interp(stimulus.edge_ns(stimulus.WAKE_EN + 7) - 1.0, time_ns, out)
    released = numpy.interp(stimulus.edge_ns(stimulus.WAKE_EN + 18) + 4.0, time_ns, out)
    return clamped, fighting, released


def test_clamp_and_buffer_meet_where_their_resistances_divide(tmp_path):
    # 3 kohm of clamp against 1 kohm of buffer holds OUT three quarters of the way up to code 0
    clamped, fighting, released = wake_out(tmp_path, buffer_ohm=1000.0)
    assert clamped == pytest.approx(1.0, abs=1e-4)
    assert fighting == pytest.approx(1.0 + 0.75 * (LEVEL_0 - 1.0), abs=1e-3)
    assert released == pytest.approx(LEVEL_0, abs=1e-3)
    _, stronger, _ = wake_out(tmp_path, buffer_ohm=9000.0)
    assert stronger == pytest.approx(1.0 + 0.25 * (LEVEL_0 - 1.0), abs=1e-3)


def test_model_moves_a_quiet_channel_by_the_other_fine_string(tmp_path):
    # B at 128 sits 8.03 units up the string. A's string on segment 0 takes a whole loaded unit below
    # it and on segment 15 none, so B moves by 16 x 0.004 LSB between them, and A's steps only add that.
    model.write_parameters(tmp_path / model.PARAMETERS, parameters(fine_load_ratio=0.004), LEVELS, FAST_STRINGS,
                           SOURCES)
    model.compile_model(tmp_path, {})
    peak, settled = model.model_crosstalk(tmp_path, LEVELS, {})
    assert settled == pytest.approx(16 * 0.004, abs=0.004)
    assert peak == pytest.approx(settled, abs=0.004)


def test_host_file_of_both_channels(tmp_path):
    events, _ = model.crosstalk_schedule()
    model.host_file(tmp_path / "crosstalk.host", events)
    lines = [line.split() for line in (tmp_path / "crosstalk.host").read_text().splitlines()]
    assert all(len(line) == 7 for line in lines)
    first = {int(line[0]): line[1:] for line in lines}[model.CROSSTALK_FIRST]
    assert first == ["1", "1", "1", "1", "0", str(model.CROSSTALK_A_CODES[0])]
