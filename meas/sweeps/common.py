"""Running signoff sim outside CI and reading the figures it prints."""
import re
import subprocess

SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")


def parse_summary(text):
    """Figures per (bench, corner) from the summary lines of signoff sim.

    A range "a..b" (a figure printed more than once) is kept as a pair, and a value
    that is not a number (a shortened list, a garbled figure) as its text, which
    figure() refuses. A run that ngspice voided gets only an "error" entry.
    """
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        key = (match.group(1), match.group(2))
        if match.group(3).startswith("ngspice:"):
            figures[key] = {"error": match.group(3)}
            continue
        if "=" not in match.group(3):
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            if not name or not value:
                raise ValueError(f"garbled figure {item!r} in {line!r}")
            try:
                if ".." in value:
                    low, high = value.split("..")
                    values[name] = (float(low), float(high))
                else:
                    values[name] = float(value)
            except ValueError:
                values[name] = value
        figures[key] = values
    return figures


def parse_printed(text):
    """Figures a deck printed as "name = value"; repeated names become (least, greatest)."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in values:
            old = values[name]
            low, high = old if isinstance(old, tuple) else (old, old)
            values[name] = (min(low, value), max(high, value))
        else:
            values[name] = value
    return values


def figure(figures, bench, corner, name):
    """One figure, or an error naming what is missing."""
    try:
        value = figures[(bench, corner)][name]
    except KeyError:
        raise KeyError(f"no {name} from {bench} at {corner}") from None
    if isinstance(value, tuple):
        raise ValueError(f"{name} from {bench} at {corner} was printed more than once")
    if not isinstance(value, float):
        raise ValueError(f"{name} from {bench} at {corner} is not a number: {value!r}")
    return value


def signoff_sim(config, benches, corners, out, defines=(), jobs=3, log=None, check=True):
    """Run signoff sim and return its output; a failed run raises unless check is off."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", out]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        with open(log, "w") as handle:
            handle.write(" ".join(command) + "\n" + text)
    if check and result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed ({result.returncode}):\n{text[-2000:]}")
    return text


def rst_grid(header, lines):
    """Rows of strings as a simple RST table."""
    rows = [header] + lines
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in lines]
    return "\n".join(text + [rule])
