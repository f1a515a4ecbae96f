"""Yosys JSON netlist of vdac_ctrl to a SPICE subcircuit of kit cell instances."""
import json
import re
import sys

SUBCKT = "vdac_ctrl_gates"
PORTS = (["clk", "rst_n", "en", "load"] + [f"code{i}" for i in range(8)]
         + [f"sel_c{i}" for i in range(17)] + [f"sel_f{i}" for i in range(16)]
         + ["bias_en", "buf_en", "clamp", "ready"])
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def kit_pins(spice_path):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def spice_name(port):
    """sel_c[3] becomes sel_c3."""
    return re.sub(r"\[(\d+)\]$", r"\1", port)


def convert(netlist_path, spice_path):
    module = json.load(open(netlist_path))["modules"]["vdac_ctrl"]
    pins = kit_pins(spice_path)

    nets = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        if len(bits) != 1:
            raise SystemExit(f"port {port} is {len(bits)} bits wide; run splitnets -ports first")
        nets[bits[0]] = spice_name(port)
    if sorted(nets.values()) != sorted(PORTS):
        raise SystemExit(f"ports differ from the subcircuit's: {sorted(set(nets.values()) ^ set(PORTS))}")

    lines = [f"* {SUBCKT}: vdac_ctrl synthesised onto sg13g2_stdcell", ""]
    header = f".subckt {SUBCKT} " + " ".join(PORTS + ["vddd", "vss"])
    lines += wrapped(header)

    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {name} is {kind}, which the kit netlist lacks")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise SystemExit(f"cell {name} ({kind}) leaves pin {pin} unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                raise SystemExit(f"cell {name} ({kind}) has constant {bit} on {pin}; map it to a tie cell")
            nodes.append(nets.get(bit, f"n{bit}"))
        lines += wrapped(f"x{number} " + " ".join(nodes) + f" {kind}")

    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def wrapped(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: spice_netlist.py NETLIST.json KIT_CELLS.spice OUT.spice")
    text = convert(sys.argv[1], sys.argv[2])
    with open(sys.argv[3], "w") as handle:
        handle.write(text)
