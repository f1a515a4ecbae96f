#!/usr/bin/env python3
"""vdac_ctrl through the kit's stock OpenROAD flow, with its routing violations and worst slack."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/vdac_ctrl.sdc"
LOG = ROOT / "build/flow/flow.log"
CORNERS = ("slow", "fast")
STAGES_AFTER_SYNTHESIS = ("clean_floorplan", "clean_place", "clean_cts", "clean_route", "clean_finish")


class ReportError(Exception):
    pass


def flow_make(*targets, log=None):
    """Targets of the stock flow; TMPDIR stays short because Yosys's abc hangs on a long one."""
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME does not name the OpenROAD flow scripts")
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2", *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    # The stock flow's stages are not safe under parallel make, and a parent make (make check -j)
    # hands its job server down through MAKEFLAGS.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if log:
        with open(log, "a") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        sys.exit(f"flow: make {' '.join(targets)} failed (exit {result.returncode})\n{tail}")
    return result.stdout


def flow_variables(*names):
    text = flow_make(*(f"print-{name}" for name in names))
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        sys.exit(f"flow: the flow does not set {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def read_report(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} can't be read: {error}") from error


def last_count(log_text, pattern, what):
    counts = re.findall(pattern, log_text)
    if not counts:
        raise ReportError(f"the routing log has no {what}")
    return int(counts[-1])


def drc_violations(report_text, log_text):
    """Detailed routing's DRC report, one 'violation type:' entry each, against the count in its log.

    A clean run leaves the report empty, so the log's last count must agree with it.
    """
    entries = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    if report_text.strip() and not entries:
        raise ReportError("the DRC report holds no violation entries and is not empty")
    logged = last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")
    if entries != logged:
        raise ReportError(f"the DRC report lists {entries} violations and the routing log {logged}")
    return entries


def antenna_violations(report_text, log_text):
    """Nets in the antenna report after routing, against the net count that check_antennas logs."""
    nets = len(re.findall(r"^Net: \S+", report_text, re.MULTILINE))
    if report_text.strip() and not nets:
        raise ReportError("the antenna report names no nets and is not empty")
    logged = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")
    if nets != logged:
        raise ReportError(f"the antenna report lists {nets} nets and the routing log {logged}")
    return nets


# One corner a session: the routed database (6_final.odb), its extracted parasitics (6_final.spef),
# that corner's Liberty alone and flow/vdac_ctrl.sdc with the built tree, whose derates are 0.95
# early and 1.05 late. The SPEF is read again after the SDC, whose set_load would otherwise
# stand in for the extracted port nets.
TIMING_TCL = """\
{liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
source {sdc}
read_spef {results}/6_final.spef
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "vdac_slack setup [sta::worst_slack -max]"
puts "vdac_slack hold [sta::worst_slack -min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


def corner_slack(corner, liberty, results, folder):
    script = folder / f"timing_{corner}.tcl"
    reads = "\n".join(f"read_liberty {path}" for path in liberty.split())
    script.write_text(TIMING_TCL.format(liberty=reads, results=results, sdc=SDC))
    result = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / f"timing_{corner}.log").write_text(text)
    return timing_slack(text, result.returncode, corner)


def timing_slack(text, returncode, corner):
    problems = [line for line in text.splitlines()
                if re.match(r"\[(ERROR|WARNING) (STA|ORD|ODB)-\d+\]|Error", line)
                or line.startswith("Warning: There")]
    if returncode != 0 or problems:
        raise ReportError(f"{corner} timing: {(problems or [f'exit {returncode}'])[0]}")
    slack = dict(re.findall(r"^vdac_slack (setup|hold) (\S+)$", text, re.MULTILINE))
    try:
        values = {kind: float(slack[kind]) for kind in ("setup", "hold")}
    except (KeyError, ValueError) as error:
        raise ReportError(f"{corner} timing printed no slack: {error}") from error
    for kind, value in values.items():
        if abs(value) > 1e6:
            raise ReportError(f"{corner} timing: {kind} slack {value} means no constrained path")
    return values


def main():
    start = time.time()
    LOG.parent.mkdir(parents=True, exist_ok=True)
    LOG.write_text("")

    # The flow's make tracks neither config.mk nor the step scripts, so every run places and routes
    # afresh from the netlist of make synth, which is synthesised again only if missing or stale.
    flow_make(*STAGES_AFTER_SYNTHESIS, log=LOG)
    flow_make("finish", log=LOG)
    flow_seconds = time.time() - start

    paths = flow_variables("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    reports, logs = Path(paths["REPORTS_DIR"]), Path(paths["LOG_DIR"])
    try:
        route_log = read_report(logs / "5_2_route.log")
        violations = (drc_violations(read_report(reports / "5_route_drc.rpt"), route_log)
                      + antenna_violations(read_report(reports / "drt_antennas.log"), route_log))

        folder = LOG.parent
        slack = {corner: corner_slack(corner, paths[f"{corner.upper()}_LIB_FILES"], paths["RESULTS_DIR"], folder)
                 for corner in CORNERS}
    except ReportError as error:
        sys.exit(f"flow: {error}")

    for corner in CORNERS:
        print(f"{corner}: setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns")
    print(f"flow run time {flow_seconds:.0f} s, total {time.time() - start:.0f} s")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(values['setup'] for values in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold'] for values in slack.values()):.4f}")


if __name__ == "__main__":
    main()
