import re
from pathlib import Path

import pytest

from meas.benches import common, stimulus

ROOT = Path(__file__).resolve().parents[1]

NGSPICE_TAIL = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 52311
Total analysis time (seconds) = 212.417
"""


def printed(text):
    return dict(line.split(" = ") for line in text.strip().splitlines())


@pytest.mark.parametrize("a, b", [(1.25, 3.5), (3.5, 1.25)])
def test_worse_channel_in_both_orders(capsys, a, b):
    assert common.print_worse("peak_lsb", {"a": a, "b": b}, 3) == (("a", a) if a > b else ("b", b))
    figures = printed(capsys.readouterr().out)
    assert figures == {"peak_lsb_a": f"{a:.3f}", "peak_lsb_b": f"{b:.3f}", "peak_lsb": "3.500"}


def test_worse_channel_needs_both():
    with pytest.raises(ValueError, match="channel B"):
        common.print_worse("peak_lsb", {"a": 1.0})


def test_analysis_time_from_the_log():
    assert common.run_seconds(NGSPICE_TAIL) == pytest.approx(212.417)
    assert common.run_seconds(NGSPICE_TAIL + NGSPICE_TAIL.replace("212.417", "3.5")) == pytest.approx(3.5)


def test_analysis_time_from_a_bench_log():
    text = (ROOT / "tests" / "cases" / "crosstalk_run_tail.log").read_text()
    assert common.run_seconds(text) == pytest.approx(1208.46)
    # a log cut before ngspice finished has no time
    assert common.run_seconds(text.split("Total")[0]) is None


def test_log_without_analysis_time():
    assert common.run_seconds("Total analysis time (seconds) =\n") is None
    assert common.run_seconds(NGSPICE_TAIL.replace("Total", "Partial")) is None


@pytest.mark.parametrize("bench", ["function", "settle", "crosstalk", "wake", "pdown", "reset"])
def test_deck_runs_to_the_end_of_its_schedule(bench):
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    stops = re.findall(r"^tran \S+ (\S+)n", deck, re.MULTILINE)
    assert [float(stop) for stop in stops] == [stimulus.change_ns(stimulus.SCHEDULES[bench]()[1])]
    assert re.search(r"^rusage time$", deck, re.MULTILINE)


@pytest.mark.parametrize("bench", stimulus.DECKS)
def test_stimulus_files_are_current(bench):
    assert (ROOT / "bench" / "stim" / f"{bench}.inc").read_text() == stimulus.pwl_include(bench)
