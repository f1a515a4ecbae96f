import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = (CASES / "flow_route.log").read_text()
CLEAN_LOG = ("[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


def test_drc_entries_are_counted():
    assert flow.drc_violations((CASES / "flow_route_drc.rpt").read_text(), ROUTE_LOG) == 2


def test_antenna_nets_are_counted():
    assert flow.antenna_violations((CASES / "flow_antennas.rpt").read_text(), ROUTE_LOG) == 2


def test_clean_route_leaves_empty_reports():
    assert flow.drc_violations("", CLEAN_LOG) == 0
    assert flow.antenna_violations("", CLEAN_LOG) == 0


def test_empty_report_against_a_log_with_violations_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_violations("", ROUTE_LOG)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("", ROUTE_LOG)


def test_truncated_drc_report_fails():
    text = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.ReportError):
        flow.drc_violations(text[: text.index("violation type: Short")], ROUTE_LOG)


def test_garbled_reports_fail():
    with pytest.raises(flow.ReportError):
        flow.drc_violations("\x00\x17 routing aborted\n", CLEAN_LOG)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("Pin: _329_/B\n", CLEAN_LOG)


def test_log_without_counts_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_violations("", "Design area 9246 um^2 42% utilization.\n")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_slack_is_read_with_its_sign():
    slack = flow.timing_slack((CASES / "flow_timing.log").read_text(), 0, "slow")
    assert slack["setup"] == pytest.approx(0.32886, abs=1e-5)
    assert slack["hold"] == pytest.approx(-0.0421, abs=1e-6)


def test_unconstrained_endpoints_fail():
    text = (CASES / "flow_timing.log").read_text() + "Warning: There are 37 unconstrained endpoints.\n  bias_en\n"
    with pytest.raises(flow.ReportError):
        flow.timing_slack(text, 0, "slow")


def test_timing_without_slack_or_with_no_paths_fails():
    with pytest.raises(flow.ReportError):
        flow.timing_slack("[INFO ORD-0030] Using 2 thread(s).\n", 0, "fast")
    with pytest.raises(flow.ReportError):
        flow.timing_slack("vdac_slack setup 1e+30\nvdac_slack hold 0.1\n", 0, "fast")
    with pytest.raises(flow.ReportError):
        flow.timing_slack((CASES / "flow_timing.log").read_text(), 1, "fast")
