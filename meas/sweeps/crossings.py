"""Each block's shortest bench at the specification's crossings (make crossings)."""
import argparse
import csv
import os
import sys

from meas.sweeps.common import parse_printed, parse_summary, rst_grid, signoff_sim

CONFIG = "bench/sweeps/crossings.toml"
OUT = "build/sweeps/crossings"
CORNERS = ["ss_cold_vdda_high", "ff_hot_vdda_low", "ss_passives_bcs", "ff_passives_wcs"]
BENCHES = ["shifter", "ladder", "loop", "step", "ctrl"]
BLOCKS = {"shifter": "level shifter", "ladder": "ladder", "loop": "core", "step": "core",
          "ctrl": "controller"}


def shifter_edges(values):
    """Closing and opening edges of the shifter in ns, and how far opening trails closing.

    Closing is the switch turning on (on rising, on_b falling), opening the reverse.
    The earliest closing edge is taken against the latest opening edge.
    """
    closing = min(values["delay_up_ns"], values["delay_up_b_ns"])
    opening = max(values["delay_down_ns"], values["delay_down_b_ns"])
    slowest = max(values["delay_up_ns"], values["delay_up_b_ns"], opening)
    return {"opening_lag_ns": opening - closing, "slowest_edge_ns": slowest}


# bench, figure, kind of limit, limit, unit
CHECKS = [
    ("shifter", "opening_lag_ns", "max", 5.0, "ns"),
    ("shifter", "slowest_edge_ns", "max", 5.0, "ns"),
    ("ladder", "ratio_sum", "max", 0.012, ""),
    ("ladder", "dnl_lsb", "max", 0.5, "LSB"),
    ("ladder", "inl_lsb", "max", 1.0, "LSB"),
    ("ladder", "monotonic", "min", 1.0, ""),
    ("loop", "pm_deg", "min", 55.0, "deg"),
    ("step", "sr_up_vus", "min", 30.0, "V/us"),
    ("step", "sr_down_vus", "min", 30.0, "V/us"),
    ("step", "settle_up_ns", "max", 100.0, "ns"),
    ("step", "settle_down_ns", "max", 100.0, "ns"),
    ("ctrl", "sequence_errors", "max", 0.0, ""),
    ("ctrl", "bbm_errors", "max", 0.0, ""),
    ("ctrl", "stray_enables", "max", 0.0, ""),
]


def judge(figures, corner):
    """One row per check at a corner; a missing figure fails."""
    rows = []
    for bench, name, kind, limit, unit in CHECKS:
        values = dict(figures.get((bench, corner), {}))
        if bench == "shifter" and values:
            try:
                values.update(shifter_edges(values))
            except KeyError:
                pass
        value = values.get(name)
        if not isinstance(value, float):
            result, passed = "no result", False
        else:
            passed = value <= limit if kind == "max" else value >= limit
            result = f"{value:.4g}"
        bound = f"at most {limit:g}" if kind == "max" else f"at least {limit:g}"
        rows.append({"crossing": corner, "block": BLOCKS[bench], "bench": bench, "figure": name,
                     "limit": f"{bound} {unit}".strip(), "result": result,
                     "status": "met" if passed else "FAILED"})
    return rows


def table(rows):
    """The results as an RST grid for doc/crossings.rst."""
    header = ["Crossing", "Block", "Figure", "Limit", "Result"]
    lines = [header] + [[row["crossing"], row["block"], row["figure"], row["limit"],
                         row["result"] if row["status"] == "met" else f"{row['result']} (missed)"]
                        for row in rows]
    return rst_grid(header, lines[1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--table", action="store_true", help="print the last results as an RST table")
    args = parser.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)

    if args.table:
        with open(f"{OUT}/results.csv") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise ValueError("no crossing results")
        print(table(rows))
        return 0

    rows = []
    for corner in args.corners.split(","):
        text = signoff_sim(CONFIG, args.benches.split(","), [corner], f"build/signoff/crossings_{corner}",
                           jobs=args.jobs, log=f"{OUT}/sim_{corner}.log", check=False)
        figures = parse_summary(text)
        for bench in args.benches.split(","):
            # the summary shortens long lists, so the figures come from the deck's own log
            values = figures.get((bench, corner))
            if values is None or "error" in values:
                continue
            with open(f"build/signoff/crossings_{corner}/spec/{bench}/{corner}/run.log") as handle:
                figures[(bench, corner)] = parse_printed(handle.read())
        for row in judge(figures, corner):
            if row["bench"] in args.benches.split(","):
                rows.append(row)
                print(" | ".join(row[key] for key in ("crossing", "block", "figure", "limit", "result", "status")),
                      flush=True)

    with open(f"{OUT}/results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if row["status"] != "met"]
    print(f"{len(rows) - len(failed)} of {len(rows)} checks met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
