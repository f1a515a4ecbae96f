from pathlib import Path

import pytest

from meas.benches.logic import PARAMETERS, SOURCE_OHM, STRING_NS, count, parameter_text

CASES = Path(__file__).parent / "cases"
BENCH = ("failures", "logic bench finished", "check failed at")
RESET = ("reset_unknowns", "reset test finished", "unknown output at")


def case(name):
    return (CASES / name).read_text()


def test_failures_of_the_tap_fault_run():
    assert count(case("logic_bench_tap_fault.log"), *BENCH) == 208


def test_clean_reset_test():
    assert count(case("logic_reset_clean.log"), *RESET) == 0


def test_log_that_stops_early_fails():
    lines = case("logic_bench_tap_fault.log").splitlines()
    with pytest.raises(ValueError, match="stopped early"):
        count("\n".join(lines[:40]), *BENCH)


def test_model_fatal_fails():
    with pytest.raises(ValueError, match="Icarus"):
        count(case("logic_bench_no_params.log"), *BENCH)


def test_vvp_error_fails_even_with_an_end_line():
    log = "%load/v error: Net arg not a signal?\n" + case("logic_reset_clean.log")
    with pytest.raises(ValueError, match="Icarus"):
        count(log, *RESET)


def test_count_that_disagrees_with_the_reports_fails():
    log = case("logic_bench_tap_fault.log").replace("failures = 208", "failures = 104")
    with pytest.raises(ValueError):
        count(log, *BENCH)


def test_missing_or_garbled_count_fails():
    log = case("logic_reset_clean.log")
    with pytest.raises(ValueError):
        count(log.replace("reset_unknowns = 0\n", ""), *RESET)
    with pytest.raises(ValueError):
        count(log.replace("reset_unknowns = 0", "reset_unknowns = x"), *RESET)


def test_parameter_file_has_every_key_and_level():
    items = [line.split() for line in parameter_text().splitlines() if not line.startswith("#")]
    keys = {item[0]: float(item[1]) for item in items if item[0] not in ("level", "string", "source")}
    levels = {int(item[1]): float(item[2]) for item in items if item[0] == "level"}
    assert keys == PARAMETERS and len(keys) == 14
    assert sorted(levels) == list(range(256))
    for name, value in (("string", STRING_NS), ("source", SOURCE_OHM)):
        given = [(int(item[1]), float(item[2])) for item in items if item[0] == name]
        assert sorted(code for code, _ in given) == list(range(256))
        assert {each for _, each in given} == {value}
    # 11 ns at every code
    assert STRING_NS + 1e-6 * SOURCE_OHM * PARAMETERS["input_ff"] == pytest.approx(11.0)
    assert levels[0] == pytest.approx(1.2, abs=1e-9)
    assert levels[255] == pytest.approx(1.2 + 255 / 256, abs=1e-9)
    assert (levels[255] - levels[0]) / 255 == pytest.approx(1 / 256, rel=1e-6)
    assert keys["shifter_ns"] == 5 and keys["sr_down_vus"] == 30
