"""Running signoff sim outside CI and reading the figures it prints."""
import re
import subprocess

SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")


def parse_summary(text):
    """Figures per (bench, corner) from the summary lines of signoff sim.

    A range "a..b" (a figure printed more than once) is kept as a pair.
    """
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            if not name or not value:
                raise ValueError(f"garbled figure {item!r} in {line!r}")
            if ".." in value:
                low, high = value.split("..")
                values[name] = (float(low), float(high))
            else:
                values[name] = float(value)
        figures[(match.group(1), match.group(2))] = values
    return figures


def figure(figures, bench, corner, name):
    """One figure, or an error naming what is missing."""
    try:
        value = figures[(bench, corner)][name]
    except KeyError:
        raise KeyError(f"no {name} from {bench} at {corner}") from None
    if isinstance(value, tuple):
        raise ValueError(f"{name} from {bench} at {corner} was printed more than once")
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
