# vdac core layout from the SG13G2 PCells: klayout -zz -r layout/vdac_core.py -rd out=GDS
import pya

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("SG13_dev PCell library not found; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vdac_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25), "m2text": (10, 25),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    x, y = snap(x), snap(y)
    rect(name, x - half, y - half, x + half, y + half)


# vias
def via1(x, y):
    square("via1", x, y, 0.095)
    square("m1", x, y, 0.145)
    square("m2", x, y, 0.2)


def via2(x, y):
    square("via2", x, y, 0.095)
    square("m2", x, y, 0.2)
    square("m3", x, y, 0.2)


def stack(x, y, lowest, highest, cuts=2):
    # a row of cuts from metal `lowest` up to metal `highest`, pads as tall as a strap
    half = (0.42 * cuts - 0.02) / 2
    for level in range(lowest, highest + 1):
        rect("m%d" % level, x - half, y - 0.2, x + half, y + 0.2)
    for level in range(lowest + 1, highest + 1):
        for k in range(cuts):
            square("via%d" % (level - 1), x + 0.42 * (k - (cuts - 1) / 2), y, 0.095)


# devices
STRAP_PITCH = 0.8
SEGMENT_GAP = 1.2


class Segment:
    def __init__(self, kind, w, l, ng, d, g, s):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.nets = {"d": d, "g": g, "s": s}

    def place(self, x, y):
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": self.ng}
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        metal1 = layout.layer(8, 0)
        poly = layout.layer(5, 0)
        self.strips = sorted(
            (s.dbbox().center().x + x for s in cell.shapes(metal1).each() if s.is_box()))
        self.fingers = sorted(
            (s.dbbox().left + x, s.dbbox().right + x) for s in cell.shapes(poly).each() if s.is_box())
        self.left = x
        self.right = x + cell.dbbox().right - 0.3
        self.height = self.w / self.ng

    def strip_net(self, index):
        return self.nets["s"] if index % 2 == 0 else self.nets["d"]


class Row:
    """Devices side by side, S/D straps above on Metal2, gate straps below."""

    def __init__(self, segments):
        self.segments = segments

    def up_nets(self):
        nets = []
        for seg in self.segments:
            for i in range(seg.ng + 1):
                net = seg.strip_net(i)
                if net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for seg in self.segments:
            if seg.nets["g"] not in nets:
                nets.append(seg.nets["g"])
        return nets

    def depth_below(self):
        return 1.0 + STRAP_PITCH * len(self.gate_nets())

    def place(self, x, y, order):
        self.y = y
        straps = {}
        gate_nets = sorted(self.gate_nets(), key=order.index)
        up_nets = sorted(self.up_nets(), key=order.index)
        for k, net in enumerate(gate_nets):
            straps[("g", net)] = y - 1.0 - STRAP_PITCH * k
        cursor = x
        for seg in self.segments:
            seg.place(cursor, y)
            cursor = seg.right + SEGMENT_GAP
        self.right = cursor - SEGMENT_GAP
        top_active = max(seg.height for seg in self.segments)
        for k, net in enumerate(up_nets):
            straps[("u", net)] = y + top_active + 0.8 + STRAP_PITCH * k
        self.top = y + top_active + 0.8 + STRAP_PITCH * len(up_nets)
        self.bottom = y - 1.0 - STRAP_PITCH * len(gate_nets)
        self.straps = straps

        # source and drain strips up to their straps
        self.reach = {}
        for seg in self.segments:
            for i, sx in enumerate(seg.strips):
                net = seg.strip_net(i)
                sy = straps[("u", net)]
                rect("m1", sx - 0.08, y + seg.height - 0.1, sx + 0.08, sy)
                via1(sx, sy)
                self.reach[("u", net)] = max(self.reach.get(("u", net), x), sx)

        # gates: poly bar under the fingers, contacts, Metal1 down to the gate strap
        for seg in self.segments:
            px1 = seg.fingers[0][0]
            px2 = seg.fingers[-1][1]
            for fx1, fx2 in seg.fingers:
                rect("poly", fx1, y - 0.3, fx2, y)
            rect("poly", px1, y - 0.62, px2, y - 0.3)
            ncut = max(1, int((px2 - px1 - 0.14 + 0.18) / 0.4))
            span = (px2 - px1) / ncut
            for k in range(ncut):
                square("cont", px1 + span * (k + 0.5), y - 0.46, 0.08)
            rect("m1", px1, y - 0.59, px2, y - 0.33)
            gx = px1 + 0.145
            gy = straps[("g", seg.nets["g"])]
            rect("m1", gx - 0.145, gy, gx + 0.145, y - 0.4)
            via1(gx, gy)
            key = ("g", seg.nets["g"])
            self.reach[key] = max(self.reach.get(key, x), gx)

    def wire(self, tracks, extend):
        # each strap runs from its net's channel track to its last tap
        for key, sy in self.straps.items():
            net = key[1]
            x2 = max(self.reach[key], extend.get(net, -1e9)) + 0.2
            if net in tracks:
                tx = tracks[net]
                rect("m2", tx - 0.2, sy - 0.2, x2, sy + 0.2)
                via2(tx, sy)
            else:
                x1 = min(seg.left for seg in self.segments)
                rect("m2", x1, sy - 0.2, x2, sy + 0.2)


def nmos(w, l, ng, d, g, s):
    return Segment("n", w, l, ng, d, g, s)


def pmos(w, l, ng, d, g, s):
    return Segment("p", w, l, ng, d, g, s)


# input pair quad: each device in quarters, ABBA over BAAB, dummies at the ends
def pair_a():
    return nmos(10, 1, 2, "dio", "fb", "tail")


def pair_b():
    return nmos(10, 1, 2, "gp", "inp", "tail")


def dummy():
    return nmos(5, 1, 1, "vss", "vss", "vss")


nmos_rows = [
    Row([nmos(40, 1, 10, "tail", "nbias", "vss")]),
    Row([dummy(), pair_b(), pair_a(), pair_a(), pair_b(), dummy()]),
    Row([dummy(), pair_a(), pair_b(), pair_b(), pair_a(), dummy()]),
    Row([
        nmos(4, 0.6, 1, "ibias", "bias_en", "nbias"),
        nmos(4, 1, 1, "nbias", "nbias", "vss"),
        nmos(4, 1, 1, "pbias", "nbias", "vss"),
        nmos(1, 0.6, 1, "nbias", "bias_en_b", "vss"),
        nmos(8, 1, 2, "gn", "nbias", "vss"),
        nmos(4, 1, 1, "bp", "nbias", "vss"),
    ]),
    Row([
        nmos(36, 0.6, 6, "out", "gn", "vss"),
        nmos(2, 0.6, 1, "gp", "bn", "gn"),
        nmos(2, 0.6, 1, "bn", "bn", "bnmid"),
        nmos(2.6, 0.6, 1, "bnmid", "bnmid", "vss"),
        nmos(4, 0.6, 1, "gn", "gn_hold", "vss"),
        nmos(1, 0.6, 1, "bn", "buf_en_b", "vss"),
        nmos(192, 0.6, 32, "out", "clamp_gate", "vrefl"),
        nmos(1, 1, 1, "clamp", "vdda", "clamp_gate"),
        nmos(2, 1, 1, "pon", "nbias", "vss"),
        nmos(4, 0.6, 1, "gn_hold", "buf_en", "hmid"),
        nmos(4, 0.6, 1, "hmid", "pon", "vss"),
    ]),
]


# split mirror in halves, common centroid: both sides' triode and saturated halves
# share one centre, with gate-tied dummies at the row ends
def mirror_half(device):
    d, s = {"3a": ("dmid", "vdda"), "4a": ("pc", "vdda"), "4b": ("gp", "pc"), "3b": ("dio", "dmid")}[device]
    return pmos(10, 0.5, 2, d, "dio", s)


def mirror_dummy():
    return pmos(5, 0.5, 1, "vdda", "vdda", "vdda")


pmos_rows = [
    Row([mirror_dummy()] + [mirror_half(device) for device in ("3a", "4a", "4b", "3b", "3b", "4b", "4a", "3a")]
        + [mirror_dummy()]),
    Row([
        pmos(72, 0.5, 12, "out", "gp", "vdda"),
        pmos(8, 1, 2, "gp", "pbias", "vdda"),
        pmos(2, 0.5, 1, "gp", "buf_en", "vdda"),
        pmos(16, 0.5, 2, "pon", "gp", "vdda"),
        pmos(2, 0.5, 1, "gn_hold", "buf_en", "vdda"),
    ]),
    Row([
        pmos(4, 1, 1, "pbias", "pbias", "vdda"),
        pmos(1, 0.5, 1, "pbias", "bias_en", "vdda"),
        pmos(4, 0.5, 1, "gn", "bp", "gp"),
        pmos(4, 1, 1, "bn", "pbias", "vdda"),
        pmos(4, 0.5, 1, "bp", "bp", "bpmid"),
        pmos(5.2, 0.5, 1, "bpmid", "bpmid", "vdda"),
        pmos(1, 0.5, 1, "bp", "buf_en", "vdda"),
        pmos(1, 0.5, 1, "pc", "bias_en", "vdda"),
        pmos(1, 0.5, 1, "dio", "bias_en", "vdda"),
        pmos(1, 1, 1, "clamp", "vss", "clamp_gate"),
    ]),
]

# Channel tracks, nearest the devices first. VSS runs between INP and FB, in the channel and
# among the pair rows' gate straps, because FB is OUT one level up and couples onto the tap bus.
# CLAMP is kept away from VREFL, where its fast edge coupled 17 fF straight into the reference.
ORDER = ["vdda", "inp", "vss", "fb", "tail", "dio", "gp", "nbias", "pbias", "gn", "bn",
         "bnmid", "bp", "bpmid", "ibias", "bias_en", "bias_en_b", "buf_en", "buf_en_b",
         "clamp", "clamp_gate", "gn_hold", "pon", "vrefl", "out", "pc", "dmid", "hmid"]
LOCAL = {"dmid", "hmid"}
TRACK_PITCH = 0.8
tracks = {}
for k, net in enumerate(n for n in ORDER if n not in LOCAL):
    tracks[net] = -3.0 - TRACK_PITCH * k
channel_left = min(tracks.values()) - 0.2

# rows bottom up: NMOS in a substrate ring, PMOS in an NWell ring
RING = 0.5
RING_GAP = 1.5
x0 = RING + RING_GAP + 0.5
y = 0.0
# A tie bar goes between two rows wherever the ring alone would leave active area
# more than 20 um from a tie (latch-up rules LU.a and LU.b).
TIE_REACH = 15.0


def place_rows(rows, y, bottom):
    bars = []
    last_tie = bottom
    for index, row in enumerate(rows):
        y += row.depth_below()
        row.place(x0, y, ORDER)
        y = row.top + 0.6
        if index + 1 < len(rows) and y + rows[index + 1].depth_below() + 6.0 - last_tie > 2 * TIE_REACH:
            bars.append(y)
            last_tie = y + RING / 2
            y += RING + 0.6
    return y, bars


nmos_bottom = y
y += RING + RING_GAP
y, nmos_bars = place_rows(nmos_rows, y, nmos_bottom)
nmos_top = y + RING_GAP - 0.6 + RING
y = nmos_top + 3.0
pmos_bottom = y
y += RING + RING_GAP
y, pmos_bars = place_rows(pmos_rows, y, pmos_bottom)
pmos_top = y + RING_GAP - 0.6 + RING
width = max(row.right for row in nmos_rows + pmos_rows) + RING_GAP + RING


def ring(x1, y1, x2, y2, implant):
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("activ", sx1, sy1, sx2, sy2)
        rect("m1", sx1, sy1, sx2, sy2)
        if implant:
            rect("psd", sx1 - 0.2, sy1 - 0.2, sx2 + 0.2, sy2 + 0.2)
        horizontal = (sx2 - sx1) > (sy2 - sy1)
        start = 0.25 if horizontal else RING + 0.25
        length = (sx2 - sx1) if horizontal else (sy2 - sy1)
        count = int((length - 2 * start) / 0.5) + 1
        for k in range(count):
            offset = start + 0.5 * k
            if horizontal:
                square("cont", sx1 + offset, (sy1 + sy2) / 2, 0.08)
            else:
                square("cont", (sx1 + sx2) / 2, sy1 + offset, 0.08)


ring(0, nmos_bottom, width, nmos_top, True)
ring(0, pmos_bottom, width, pmos_top, False)


def tie_bar(y1, implant):
    # joins the ring's sides; contacts kept clear of the sides' own
    rect("activ", 0, y1, width, y1 + RING)
    rect("m1", 0, y1, width, y1 + RING)
    if implant:
        rect("psd", RING, y1 - 0.2, width - RING, y1 + RING + 0.2)
    for k in range(int((width - 2 * RING - 1.0) / 0.5) + 1):
        square("cont", RING + 0.5 + 0.5 * k, y1 + RING / 2, 0.08)


for bar_y in nmos_bars:
    tie_bar(bar_y, True)
for bar_y in pmos_bars:
    tie_bar(bar_y, False)
rect("nwell", -0.8, pmos_bottom - 0.8, width + 0.8, pmos_top + 0.8)
rect("tgo", -0.8, nmos_bottom - 0.8, width + 0.8, pmos_top + 0.8)

# compensation caps in a column beside the output stage: C2 level with the mirror row, C1 below
mirror = pmos_rows[0]
C1_SIDE = 26.46
C2_SIDE = 37.42
c2 = layout.create_cell("cmim", "SG13_dev", {"w": f"{C2_SIDE}u", "l": f"{C2_SIDE}u"})
c1 = layout.create_cell("cmim", "SG13_dev", {"w": f"{C1_SIDE}u", "l": f"{C1_SIDE}u"})
cap_x = width + 6.0
c2_y = mirror.straps[("u", "pc")] - 2.0
c1_y = c2_y - 0.6 - 2.0 - 0.6 - C1_SIDE
top.insert(pya.DCellInstArray(c2.cell_index(), pya.DTrans(cap_x, c2_y)))
top.insert(pya.DCellInstArray(c1.cell_index(), pya.DTrans(cap_x, c1_y)))

# bottom plates down to their straps: C2 on the mirror row's pc strap, C1 on the nearest gp strap
gp_row = max((row for row in nmos_rows + pmos_rows
              if ("u", "gp") in row.straps and c1_y + 1.0 < row.straps[("u", "gp")] < c1_y + C1_SIDE - 1.0),
             key=lambda row: row.straps[("u", "gp")])
c2_plate = (mirror, "pc")
c1_plate = (gp_row, "gp")
extend = {}
for row, net in (c2_plate, c1_plate):
    stack_x = cap_x + 1.0
    stack(stack_x, row.straps[("u", net)], 2, 5)
    extend.setdefault(id(row), {})[net] = stack_x

# top plates joined on TopMetal1, down to Metal4 left of C2, then across to the OUT track
out_x = width + 2.5
out_y = c2_y + 20.0
rect("tm1", cap_x + 2.0, c1_y + C1_SIDE - 2.5, cap_x + 4.0, c2_y + 2.0)
rect("tm1", out_x - 1.0, out_y - 1.0, cap_x + 2.0, out_y + 1.0)
rect("m5", out_x - 0.5, out_y - 0.5, out_x + 0.5, out_y + 0.5)
square("topvia1", out_x, out_y, 0.21)
stack(out_x, out_y, 4, 5)
rect("m4", tracks["out"] - 0.4, out_y - 0.2, out_x, out_y + 0.2)
square("via3", tracks["out"], out_y, 0.095)
square("m3", tracks["out"], out_y, 0.2)

# straps to the channel
for row in nmos_rows + pmos_rows:
    row.wire(tracks, extend.get(id(row), {}))

# supply ties: VSS to the substrate ring, VDDA to the NWell ring
for net, ring_y in (("vss", nmos_bottom + RING / 2), ("vdda", pmos_top - RING / 2)):
    tx = tracks[net]
    rect("m2", tx - 0.2, ring_y - 0.2, RING, ring_y + 0.2)
    via2(tx, ring_y)
    via1(RING / 2, ring_y)

# channel tracks over the full height
track_bottom = nmos_bottom
track_top = pmos_top
for net, tx in tracks.items():
    rect("m3", tx - 0.2, track_bottom, tx + 0.2, track_top)

# port and probe labels on the tracks
PORTS = ["inp", "fb", "out", "ibias", "vrefl", "bias_en", "bias_en_b", "buf_en", "buf_en_b",
         "clamp", "vdda", "vss"]
PROBES = ["tail", "dio", "gp", "gn", "nbias"]
for net in PORTS:
    tx = tracks[net]
    rect("m3pin", tx - 0.2, track_top - 1.0, tx + 0.2, track_top)
    top.shapes(layer["m3pin"]).insert(pya.DText(net, pya.DTrans(tx, track_top - 0.5)))
for net in PROBES:
    tx = tracks[net]
    top.shapes(layer["m3text"]).insert(pya.DText(net, pya.DTrans(tx, track_top - 0.5)))
pc_x = mirror.reach[("u", "pc")]
pc_y = mirror.straps[("u", "pc")]
top.shapes(layer["m2text"]).insert(pya.DText("pc", pya.DTrans(pc_x, pc_y)))

top.flatten(True)
layout.cleanup()
layout.write(out)
box = top.dbbox()
print("vdac_core %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
