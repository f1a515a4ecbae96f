"""C2/C1 sweep of the buffer at every corner (make c2c1).

C1 + C2 stays at 3.15 pF and the ratio moves the charge between them. Each
ratio gets its own copy of the buffer in build/, which bench/sweeps/c2c1.toml
lists as the cell, so signoff supplies models and corners as in CI.
"""
import argparse
import csv
import math
import os
import re
import sys

from meas.sweeps.common import figure, parse_summary, rst_grid, signoff_sim

CONFIG = "bench/sweeps/c2c1.toml"
BUFFER = "ip/vdac_buffer.sp"
OUT = "build/sweeps/c2c1"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
RATIOS = [1.0, 1.4, 1.7, 2.0, 2.2, 2.5, 3.0]
TOTAL_PF = 3.15
MIM_FF_PER_UM2 = 1.5
MIN_PM_DEG = 55.0

COLUMNS = [
    ("pm_deg", "loop", "pm_deg"),
    ("gbw_mhz", "loop", "gbw_mhz"),
    ("sr_up_vus", "step", "sr_up_vus"),
    ("sr_down_vus", "step", "sr_down_vus"),
    ("settle_up_ns", "step", "settle_up_ns"),
    ("settle_down_ns", "step", "settle_down_ns"),
]


def capacitors_pf(ratio, total_pf=TOTAL_PF):
    """C1 and C2 in pF for C2/C1 = ratio with their sum held."""
    if ratio <= 0:
        raise ValueError(f"C2/C1 must be positive, not {ratio}")
    c1 = total_pf / (1 + ratio)
    return c1, total_pf - c1


def side_um(capacitance_pf):
    """Side of a square cap_cmim of that capacitance, area term only."""
    return math.sqrt(capacitance_pf * 1000 / MIM_FF_PER_UM2)


def buffer_copy(text, ratio):
    """The buffer netlist with C1 and C2 resized for the ratio."""
    sizes = dict(zip(("xc1", "xc2"), capacitors_pf(ratio)))
    lines = []
    found = set()
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in sizes and "cap_cmim" in line:
            side = side_um(sizes[name])
            line = re.sub(r"w=\S+ l=\S+", f"w={side:.2f}u l={side:.2f}u", line)
            found.add(name)
        lines.append(line)
    if found != set(sizes):
        raise ValueError(f"buffer netlist lacks {sorted(set(sizes) - found)}")
    return "\n".join(lines) + "\n"


def ratio_name(ratio):
    return f"{ratio:.1f}"


def run(ratios, corners, jobs):
    os.makedirs(OUT, exist_ok=True)
    with open(BUFFER) as handle:
        product = handle.read()
    rows = []
    for ratio in ratios:
        name = ratio_name(ratio)
        with open(f"{OUT}/vdac_buffer_{name}.sp", "w") as handle:
            handle.write(buffer_copy(product, ratio))
        text = signoff_sim(CONFIG, ["loop", "step"], corners, f"build/signoff/c2c1_{name}",
                           defines=[f"ratio={name}"], jobs=jobs, log=f"{OUT}/sim_{name}.log")
        figures = parse_summary(text)
        c1, c2 = capacitors_pf(ratio)
        for corner in corners:
            row = {"ratio": name, "c1_pf": f"{c1:.3f}", "c2_pf": f"{c2:.3f}", "corner": corner}
            for column, bench, figure_name in COLUMNS:
                row[column] = figure(figures, bench, corner, figure_name)
            rows.append(row)
            print(" ".join(f"{key}={value}" for key, value in row.items()), flush=True)
    return rows


def recommend(rows):
    """Ratio with the best worst-corner settling among those with enough margin everywhere."""
    by_ratio = {}
    for row in rows:
        by_ratio.setdefault(row["ratio"], []).append(row)
    best = None
    for ratio, group in by_ratio.items():
        if min(row["pm_deg"] for row in group) < MIN_PM_DEG:
            continue
        worst = max(max(row["settle_up_ns"], row["settle_down_ns"]) for row in group)
        if best is None or worst < best[1]:
            best = (ratio, worst)
    return best


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no results")
    for row in rows:
        for column, _, _ in COLUMNS:
            row[column] = float(row[column])
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure_, (settle_axis, pm_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner in corners:
        group = [row for row in rows if row["corner"] == corner]
        ratios = [float(row["ratio"]) for row in group]
        settle_axis.plot(ratios, [max(row["settle_up_ns"], row["settle_down_ns"]) for row in group],
                         marker="o", label=corner)
        pm_axis.plot(ratios, [row["pm_deg"] for row in group], marker="o", label=corner)
    pm_axis.axhline(MIN_PM_DEG, color="grey", linestyle="--")
    settle_axis.set_xlabel("C2/C1")
    settle_axis.set_ylabel("slower full-scale settling (ns)")
    pm_axis.set_xlabel("C2/C1")
    pm_axis.set_ylabel("phase margin (deg)")
    settle_axis.legend(fontsize=8, loc="lower right")
    settle_axis.grid(alpha=0.3)
    pm_axis.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)


def table(rows):
    """The results as an RST grid for doc/c2c1.rst."""
    header = ["C2/C1", "C1, C2 (pF)", "Corner", "PM (deg)", "GBW (MHz)", "SR up, down (V/us)",
              "Settle up, down (ns)"]
    lines = [header]
    for row in rows:
        lines.append([row["ratio"], f"{float(row['c1_pf']):.2f}, {float(row['c2_pf']):.2f}", row["corner"],
                      f"{row['pm_deg']:.1f}", f"{row['gbw_mhz']:.1f}",
                      f"{row['sr_up_vus']:.1f}, {row['sr_down_vus']:.1f}",
                      f"{row['settle_up_ns']:.1f}, {row['settle_down_ns']:.1f}"])
    return rst_grid(header, lines[1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ratios", default=",".join(map(str, RATIOS)))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--plot", help="write the plot from the last results to this PNG")
    parser.add_argument("--table", action="store_true", help="print the last results as an RST table")
    args = parser.parse_args(argv)
    results = f"{OUT}/results.csv"

    if args.plot:
        plot(read_csv(results), args.plot)
        return 0
    if args.table:
        print(table(read_csv(results)))
        return 0

    rows = run([float(r) for r in args.ratios.split(",")], args.corners.split(","), args.jobs)
    write_csv(rows, results)
    best = recommend(rows)
    if best is None:
        print(f"no ratio keeps {MIN_PM_DEG} deg of phase margin at every corner")
        return 1
    c1, c2 = capacitors_pf(float(best[0]))
    print(f"best C2/C1 = {best[0]}: worst settling {best[1]:.1f} ns, "
          f"C1 {c1:.3f} pF ({side_um(c1):.2f} um square), C2 {c2:.3f} pF ({side_um(c2):.2f} um square)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
