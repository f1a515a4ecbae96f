import pytest

from meas.sweeps.c2c1 import buffer_copy, capacitors_pf, recommend, side_um
from meas.sweeps.common import figure, parse_printed, parse_summary
from meas.sweeps.crossings import judge, shifter_edges

SUMMARY = """loop typ: code=0..248, case_pm_deg=74.596..77.785, pm_deg=74.596, gbw_mhz=56.48
step typ: sr_up_vus=68.936, sr_down_vus=48.835, settle_up_ns=35.693, settle_down_ns=38.823
Not a sign-off. Schematic of vdac_coarse and 3 more; runs in build/signoff/x/spec
"""

BUFFER = """.subckt vdac_buffer out gp pc
xc1 out gp cap_cmim w=26.46u l=26.46u
xc2 out pc cap_cmim w=37.42u l=37.42u
.ends vdac_buffer
"""


def test_sum_held_and_ratio_kept():
    for ratio in (1.0, 1.4, 2.0, 3.0):
        c1, c2 = capacitors_pf(ratio)
        assert c1 + c2 == pytest.approx(3.15)
        assert c2 / c1 == pytest.approx(ratio)
    assert capacitors_pf(2.0) == pytest.approx((1.05, 2.1))
    with pytest.raises(ValueError):
        capacitors_pf(0)


def test_copy_at_two_is_the_product():
    assert buffer_copy(BUFFER, 2.0) == BUFFER
    assert side_um(1.05) == pytest.approx(26.46, abs=0.01)


def test_copy_resizes_both_capacitors():
    lines = buffer_copy(BUFFER, 1.0).splitlines()
    assert lines[1] == "xc1 out gp cap_cmim w=32.40u l=32.40u"
    assert lines[2] == "xc2 out pc cap_cmim w=32.40u l=32.40u"


def test_copy_without_c2_fails():
    with pytest.raises(ValueError):
        buffer_copy(BUFFER.replace("xc2 out pc cap_cmim", "xc9 out pc cap_cmim"), 2.0)


def test_summary_read():
    figures = parse_summary(SUMMARY)
    assert figure(figures, "loop", "typ", "pm_deg") == 74.596
    assert figure(figures, "step", "typ", "sr_down_vus") == 48.835
    assert figures[("loop", "typ")]["case_pm_deg"] == (74.596, 77.785)


def test_missing_or_repeated_figure_fails():
    figures = parse_summary(SUMMARY)
    with pytest.raises(KeyError):
        figure(figures, "step", "slow_cold", "sr_up_vus")
    with pytest.raises(KeyError):
        figure(figures, "loop", "typ", "settle_up_ns")
    with pytest.raises(ValueError):
        figure(figures, "loop", "typ", "case_pm_deg")


def test_garbled_summary_fails():
    with pytest.raises(ValueError):
        parse_summary("loop typ: pm_deg=74.5, gbw_mhz=")
    with pytest.raises(ValueError):
        figure(parse_summary("loop typ: pm_deg=seventy"), "loop", "typ", "pm_deg")
    with pytest.raises(ValueError):
        figure(parse_summary("ctrl typ: t_en=5.2e-08, c0=6.1e-07 and 21 more"), "ctrl", "typ", "c0")


def test_voided_run_gives_no_figures():
    figures = parse_summary("linearity slow_hot: ngspice: Error: Transient op failed, timestep too small")
    assert "dnl_lsb" not in figures[("linearity", "slow_hot")]
    rows = {r["figure"]: r for r in judge(parse_summary("loop x: ngspice: Error: singular matrix"), "x")}
    assert rows["pm_deg"]["status"] == "FAILED"


def test_printed_figures():
    values = parse_printed("case_pm_deg = 77.8\ncase_pm_deg = 74.6\npm_deg = 7.46e+01\n"
                           "sequence_errors = 0.0000000000e+00\nrc_ohm = 544.61 \nnot a = figure\n")
    assert values["pm_deg"] == 74.6
    assert values["case_pm_deg"] == (74.6, 77.8)
    assert values["sequence_errors"] == 0.0
    assert values["rc_ohm"] == 544.61
    assert "not" not in values


def row(ratio, corner, pm, up, down):
    return {"ratio": ratio, "corner": corner, "pm_deg": pm, "settle_up_ns": up, "settle_down_ns": down}


def test_recommend_takes_worst_corner_in_both_orders():
    rows = [row("1.5", "typ", 70, 30, 35), row("1.5", "slow_hot", 65, 48, 60),
            row("2.0", "typ", 72, 32, 33), row("2.0", "slow_hot", 68, 50, 52)]
    assert recommend(rows) == ("2.0", 52)
    assert recommend(list(reversed(rows))) == ("2.0", 52)


def test_recommend_skips_low_phase_margin():
    rows = [row("3.0", "typ", 54.9, 20, 20), row("3.0", "fast_hot", 60, 21, 22),
            row("2.0", "typ", 70, 40, 41)]
    assert recommend(rows) == ("2.0", 41)
    assert recommend(rows[:2]) is None


def test_shifter_opening_behind_closing():
    edges = shifter_edges({"delay_up_ns": 1.3, "delay_up_b_ns": 1.6,
                           "delay_down_ns": 1.1, "delay_down_b_ns": 1.74})
    assert edges["opening_lag_ns"] == pytest.approx(0.44)
    assert edges["slowest_edge_ns"] == pytest.approx(1.74)
    edges = shifter_edges({"delay_up_ns": 1.74, "delay_up_b_ns": 1.1,
                           "delay_down_ns": 1.6, "delay_down_b_ns": 1.3})
    assert edges["opening_lag_ns"] == pytest.approx(0.5)


def test_crossing_missing_bench_fails():
    figures = parse_summary("shifter x: delay_up_ns=1.3, delay_up_b_ns=1.6, delay_down_ns=7.1, delay_down_b_ns=1.7")
    rows = {r["figure"]: r for r in judge(figures, "x")}
    assert rows["opening_lag_ns"]["status"] == "FAILED"
    assert rows["slowest_edge_ns"]["status"] == "FAILED"
    assert rows["pm_deg"]["result"] == "no result"
    assert rows["pm_deg"]["status"] == "FAILED"
    figures = parse_summary("loop x: pm_deg=55.1")
    rows = {r["figure"]: r for r in judge(figures, "x")}
    assert rows["pm_deg"]["status"] == "met"
