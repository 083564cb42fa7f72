# Draws the ota (opamp, cmfb1, cmfb2) from the kit's PCells: klayout -zz -r tools/ota_layout.py -rd out=build/gds/ota.gds
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out", os.path.join(ROOT, "build", "gds", "ota.gds"))
CELLS = {"amp": "cells/opamp.sp", "cm1": "cells/cmfb1.sp", "cm2": "cells/cmfb2.sp"}


# Netlist

def spice_lines(path):
    lines = []
    for raw in open(os.path.join(ROOT, path)):
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0) * 1e6


def read_netlists():
    """Devices by qualified name (amp.M1a), with their ota-level nets and sizes in um."""
    instances = {}
    for line in spice_lines("cells/ota.sp"):
        tokens = line.split()
        if tokens[0][0] in "Xx":
            instances[tokens[-1]] = tokens[1:-1]
    devices = {}
    for prefix, path in CELLS.items():
        for line in spice_lines(path):
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                outer = dict(zip(tokens[2:], instances[tokens[1]]))
                continue
            if tokens[0][0] not in "Xx":
                if tokens[0][0] in "Cc":
                    print("note: %s in %s is not drawn" % (tokens[0], path))
                continue
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=") for t in tokens if "=" in t)
            model = nodes.pop()
            nets = [outer.get(n, "%s_%s" % (prefix, n)) for n in nodes]
            size = {k: si(params[k]) for k in ("w", "l") if k in params}
            size["ng"] = int(params.get("ng", 1))
            devices["%s.%s" % (prefix, tokens[0][1:])] = dict(model=model, nets=nets, **size)
    return devices


DEVICES = read_netlists()


placed = set()


def device(name):
    if name in DEVICES:
        return name
    found = [key for key in DEVICES if key.split(".", 1)[1] == name]
    assert len(found) == 1, "device %s: %s" % (name, found or "not in the netlists")
    return found[0]


# Layout and layers

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}
index = {}


def layer(name):
    if name not in index:
        spec = LAYERS.get(name) or name
        index[name] = layout.layer(*spec)
    return index[name]


def snap(value):
    return round(value / 0.005) * 0.005


drawn = []  # (layer, box, net) of every wire, for the short check at the end


def rect(name, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer(name)).insert(box)
    if net is not None:
        drawn.append((name, box, net))
    return box


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert cell is not None, "PCell %s did not build" % name
    trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def um(value):
    return "%.3fu" % value


# Vias: cut size and pads
CUT = {"V1": 0.19, "V2": 0.19, "V3": 0.19, "V4": 0.19, "TV1": 0.42}
BELOW = {"V1": "M1", "V2": "M2", "V3": "M3", "V4": "M4", "TV1": "M5"}
ABOVE = {"V1": "M2", "V2": "M3", "V3": "M4", "V4": "M5", "TV1": "TM1"}
PAD = 0.29


def via(name, x, y, net):
    half = CUT[name] / 2
    rect(name, x - half, y - half, x + half, y + half)
    if name == "TV1":
        rect("M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
        rect("TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
    else:
        for metal in (BELOW[name], ABOVE[name]):
            rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)


def stack(x, y, low, high, net):
    """Vias from metal low up to metal high at one point."""
    order = ["M1", "M2", "M3", "M4", "M5"]
    cuts = ["V1", "V2", "V3", "V4"]
    for step in range(order.index(low), order.index(high)):
        via(cuts[step], x, y, net)
    # pads alone on a metal need the minimum area
    for metal in order[order.index(low) + 1:order.index(high)]:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


# Row geometry
RAIL = 1.0          # supply rail and tie strip height
RAIL_GAP = 0.4      # rail to source bus
BUS = 0.4           # source bus on Metal1
BUS_GAP = 0.25      # source bus to diffusion
STRAP = 0.38        # drain strap on Metal2, below the diffusion top
GATE = 0.30         # gate bar on GatPoly and Metal1, above the diffusion
PITCH = 0.56        # Metal3 track pitch in a channel
WIRE = 0.30         # Metal3 track and Metal4 trunk width
STUB = PAD          # Metal2 stub width
SPACING = 0.6       # between devices in a row


class Mos:
    """One PCell of a MOS, with its columns, and its nets as drain, gate, source."""

    def __init__(self, name, nets, w, l, ng, kind):
        self.name, self.nets, self.l, self.ng, self.kind = name, nets, l, ng, kind
        self.finger = w / ng
        # the PCell leaves out the contacts of a finger off the 10 nm grid
        assert abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, "%s: finger of %.4f um" % (name, self.finger)
        placed.add(name)
        self.pitch = l + 0.38  # contact column, two gate spacings and the gate, as the PCell draws them
        self.width = 0.30 + ng * self.pitch

    def column(self, i):
        return self.x + 0.15 + i * self.pitch

    def poly(self, i):
        left = self.x + 0.34 + i * self.pitch
        return left, left + self.l

    def draw(self, x, bottom):
        self.x, self.bottom, self.top = x, bottom, bottom + self.finger
        pcell(self.kind, dict(w=um(self.finger * self.ng), l=um(self.l), ng=self.ng), x, bottom)
        drain, gate, source = self.nets
        sources = range(0, self.ng + 1, 2)
        drains = range(1, self.ng + 1, 2)
        for i in range(self.ng + 1):
            net = source if i % 2 == 0 else drain
            cx = self.column(i)
            drawn.append(("M1", pya.DBox(cx - 0.08, bottom, cx + 0.08, self.top), net))

        # gate bar and strap
        t = self.top
        extend = max(0.05, 0.15 - self.l / 2)
        left = self.poly(0)[0] - extend
        right = self.poly(self.ng - 1)[1] + extend
        rect("GatPoly", left, t + 0.15, right, t + 0.18 + GATE)
        for i in range(self.ng):
            centre = sum(self.poly(i)) / 2
            rect("Cont", centre - 0.08, t + 0.25, centre + 0.08, t + 0.41)
        self.gate_x = self.column(0)
        self.gate_y = t + 0.18 + GATE / 2
        rect("M1", self.gate_x - PAD / 2, t + 0.18, right, t + 0.18 + GATE, gate)

        # drain strap
        self.drain_x = self.column(drains[-1])
        self.drain_y = t - STRAP / 2
        for i in drains:
            cx = self.column(i)
            via("V1", cx, self.drain_y, drain)
        rect("M2", self.column(drains[0]) - PAD / 2, t - STRAP, self.drain_x + PAD / 2, t, drain)

        # source bus
        self.bus = (bottom - BUS_GAP - BUS, bottom - BUS_GAP)
        self.bus_x = (self.column(0) - 0.08, self.column(sources[-1]) + 0.08)
        rect("M1", self.bus_x[0], self.bus[0], self.bus_x[1], self.bus[1], source)
        for i in sources:
            cx = self.column(i)
            rect("M1", cx - 0.08, self.bus[1] - 0.01, cx + 0.08, bottom + 0.01, source)
        self.source_x = self.column(0)
        self.ups = [(self.gate_x, self.gate_y, gate), (self.drain_x, self.drain_y, drain)]
        self.down = (self.source_x, sum(self.bus) / 2, source)


class Row:
    """Devices side by side over a supply rail, drains and gates up into the channel above."""

    def __init__(self, name, kind, rail, items, tracks, centre=None):
        self.name, self.kind, self.rail, self.tracks = name, kind, rail, tracks
        self.centre = device(centre) if centre else None
        self.units = []
        for item in items:
            self.units.extend(expand(item, kind))
        self.width = sum(unit.width for unit in self.units) + SPACING * (len(self.units) - 1)
        self.finger = max(unit.finger for unit in self.units)
        self.height = RAIL + RAIL_GAP + BUS + BUS_GAP + self.finger + 0.18 + GATE + 0.3


class Resistor:
    """A kit resistor PCell, turned to lie along the row, with both ends up into the channel."""

    def __init__(self, name, kind, nets, w, l):
        self.name, self.kind, self.nets, self.w, self.l = name, kind, nets, w, l
        placed.add(name)
        self.cell = layout.create_cell(kind, "SG13_dev", dict(w=um(w), l=um(l), b="0", ps="0.18u"))
        box = self.cell.dbbox()
        self.width = box.height()
        self.finger = box.width()

    def draw(self, x, bottom):
        box = self.cell.dbbox()
        trans = pya.DCplxTrans(1.0, 90, False, snap(x + box.top), snap(bottom - box.left))
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        heads = sorted((trans * shape.dbox for shape in self.cell.shapes(layer("M1")).each()),
                       key=lambda b: b.center().x)
        self.ups = []
        # the end at the PCell's origin is its first terminal
        ends = [heads[-1], heads[0]]
        for head, net in zip(ends, self.nets):
            centre = head.center()
            rect("M1", head.left, centre.y - PAD / 2, head.right, centre.y + PAD / 2, net)
            via("V1", centre.x, centre.y, net)
            self.ups.append((centre.x, centre.y, net))
        self.down = None


def expand(item, kind):
    """A device name, or an interleaved pair as ("ABBA", [A units], [B units], dummies)."""
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    if isinstance(item, str):
        key = device(item)
        spec = DEVICES[key]
        if spec["model"] in ("rhigh", "rsil", "rppd"):
            return [Resistor(key, spec["model"], spec["nets"][:2], spec["w"], spec["l"])]
        assert spec["model"] == model, "%s is not a %s" % (key, kind)
        drain, gate, source, _ = spec["nets"]
        return [Mos(key, (drain, gate, source), spec["w"], spec["l"], spec["ng"], kind)]
    pattern, group_a, group_b, dummies = item
    units = {"A": [], "B": []}
    for letter, group in (("A", group_a), ("B", group_b)):
        for name in group:
            key = device(name)
            spec = DEVICES[key]
            assert spec["model"] == model, "%s is not a %s" % (key, kind)
            drain, gate, source, _ = spec["nets"]
            for finger in range(spec["ng"]):
                units[letter].append(Mos(key, (drain, gate, source), spec["w"] / spec["ng"], spec["l"], 1, kind))
    assert len(units["A"]) == len(units["B"]) and len(units["A"]) % (len(pattern) // 2) == 0, \
        "%s and %s do not split into %s units" % (group_a, group_b, pattern)
    sequence = []
    while units["A"]:
        for letter in pattern:
            sequence.append(units[letter].pop(0))
    if dummies:
        sample = sequence[0]
        dummy = lambda: Mos("dummy", ("VSS", "VSS", "VSS"), sample.finger, sample.l, 1, kind)
        sequence = [dummy()] + sequence + [dummy()]
    return sequence


# Floor plan, bottom to top. Each row lists its devices left to right and the Metal3 tracks of
# the channel above it, bottom line first; "A|B" puts two nets on one line, A left of B.
INPUT = ("ABBA", ["M1a", "M1b", "M1c", "M1d"], ["M2a", "M2b", "M2c", "M2d"], True)
SPLIT_A = ("ABBA", ["MA1"], ["MA2"], True)
SPLIT_B = ("ABBA", ["MB2"], ["MB1"], True)
DETECTOR = ("ABBA", ["MC1"], ["MC2"], True)

ROWS = [
    Row("sinks", "nmos", "VSS", ["M9", "M0", "M10"],
        ["VBN", "amp_TC", "amp_BP|amp_BN"]),
    Row("tails", "nmos", "VSS", ["M7", "MTA", "M20", "M15", "M0C", "M16", "MPN", "MTB", "M18"],
        ["VBN", "amp_VPC", "cm1_VPC", "amp_VTC", "amp_VNC", "O1P|O1N", "cm1_SA|cm1_SB", "amp_TAIL"],
        centre="M0C"),
    Row("pairs", "nmos", "VSS", [SPLIT_A, INPUT, SPLIT_B],
        ["SP", "SN", "amp_FN", "amp_FP", "cm1_NX", "VCMFB1", "VREF1", "O1P|O1N"]),
    Row("sources", "pmos", "VDD",
        ["M11", "M3", "cm1.MD", "M8", "M17", "M19", "MPP", "MLA", "MM", "MLB", "MX", "M4", "M13"],
        ["OUTP|OUTN", "amp_VPC", "amp_VNC", "amp_VTC", "cm1_VPC", "cm2_DA|cm2_DB", "cm1_NX", "VCMFB2",
         "VCMFB1", "VCMFB1G", "O1P|O1N", "cm1_ND|cm1_NXD", "amp_FP|amp_FN"]),
    Row("cascodes", "pmos", "VDD", ["M5", "MDC", "MR2", "MXC", "M6"],
        ["O1P|O1N", "amp_VPC", "cm1_VPC", "VCMFB1", "cm1_NX", "P1B"]),
    Row("outputs", "nmos", "VSS", ["MT1", "M12", "cm2.MD", "M14", "MT2", "Rdeg", "MR1"],
        ["OUTP|OUTN", "VBN", "O1P", "VCMFB2", "VCMFB2G", "P1", "cm2_SC1", "cm2_SC2"], centre="cm2.MD"),
    Row("detector", "nmos", "VSS", [DETECTOR],
        ["cm2_DA", "cm2_DB", "VOCM", "cm2_CMD"]),
]

# Trunks on Metal4 join a net's tracks in several channels, at the x of a device's centre plus an offset
TRUNKS = {
    "VBN": ("M0", 0.0),
    "amp_VPC": ("M8", 0.0), "amp_VNC": ("M17", 0.0), "amp_VTC": ("M19", 0.0), "cm1_VPC": ("MPP", 0.0),
    "O1P": ("M3", 2.2), "O1N": ("M4", -2.2),
    "OUTP": ("M11", 3.0), "OUTN": ("M13", -3.0),
    "amp_FP": ("M3", 0.0), "amp_FN": ("M4", 0.0),
    "cm1_NX": ("MX", 0.0), "VCMFB1": ("cm1.MD", 0.0),
    "cm2_DA": ("MLA", 0.0), "cm2_DB": ("MLB", 0.0), "VCMFB2": ("MM", 0.0),
}

# Ports on the edge, as (row whose channel holds the track, side)
PORTS = {
    "VBN": ("sinks", -1), "SP": ("pairs", -1), "SN": ("pairs", 1), "VREF1": ("pairs", -1),
    "OUTP": ("sources", -1), "OUTN": ("sources", 1), "VCMFB1": ("sources", 1), "VCMFB1G": ("sources", 1),
    "P1B": ("cascodes", 1), "P1": ("outputs", 1), "VCMFB2": ("outputs", 1), "VCMFB2G": ("outputs", 1),
    "VOCM": ("detector", -1),
}


# Rows
spans = {}  # (row, net) -> x of everything on its track


def line_y(row, net):
    for i, line in enumerate(row.tracks):
        if net in line.split("|"):
            return row.channel + 0.4 + i * PITCH + WIRE / 2
    raise AssertionError("net %s has no track above row %s" % (net, row.name))


def stub(x, y0, row, net):
    y1 = line_y(row, net)
    rect("M2", x - STUB / 2, min(y0, y1) - PAD / 2, x + STUB / 2, max(y0, y1) + PAD / 2, net)
    via("V2", x, y1, net)
    spans.setdefault((row.name, net), []).append(x)


def start(row):
    """Left end of a row: centred, or with its centre device on the centre line so that pairs are mirrored."""
    if not row.centre:
        return -row.width / 2
    before = 0.0
    for unit in row.units:
        if unit.name == row.centre:
            return -before - unit.width / 2
        before += unit.width + SPACING
    raise AssertionError("%s is not in row %s" % (row.centre, row.name))


core = max(max(-start(row), start(row) + row.width) for row in ROWS) + 0.6
y = 0.0
for number, row in enumerate(ROWS):
    row.y0 = y
    bottom = y + RAIL + RAIL_GAP + BUS + BUS_GAP
    x = start(row)
    for unit in row.units:
        unit.draw(snap(x), snap(bottom))
        x += unit.width + SPACING
    row.top = bottom + row.finger + 0.18 + GATE
    row.channel = row.top + 0.3
    y = snap(row.channel + 0.8 + len(row.tracks) * PITCH)

for number, row in enumerate(ROWS):
    below = ROWS[number - 1] if number else None
    previous = None
    for unit in row.units:
        for number_up, (x, y0, net) in enumerate(unit.ups):
            if unit.name == "dummy":
                continue
            if isinstance(unit, Mos) and number_up == 0:
                via("V1", x, y0, net)
            stub(x, y0, row, net)
        if unit.name == "dummy":
            via("V1", unit.gate_x, unit.gate_y, "VSS")
            rect("M2", unit.gate_x - STUB / 2, row.y0 + RAIL / 2, unit.gate_x + STUB / 2, unit.gate_y, "VSS")
            rect("M2", unit.gate_x, unit.drain_y - STRAP / 2, unit.drain_x, unit.drain_y + STRAP / 2, "VSS")
            via("V1", unit.gate_x, row.y0 + RAIL / 2, "VSS")
        if unit.down is None:
            previous = None
            continue
        x, y0, net = unit.down
        if net == row.rail:
            rect("M1", unit.bus_x[0], row.y0 + RAIL - 0.01, unit.bus_x[1], unit.bus[0] + 0.01, net)
            previous = None
            continue
        if previous is not None and previous.down[2] == net:
            rect("M1", previous.bus_x[1] - 0.01, unit.bus[0], unit.bus_x[0] + 0.01, unit.bus[1], net)
        else:
            assert below is not None, "%s has its source on %s below the first row" % (unit.name, net)
            via("V1", x, y0, net)
            stub(x, y0, below, net)
        previous = unit


def anchor(name):
    key = device(name)
    for row in ROWS:
        for unit in row.units:
            if unit.name == key:
                return unit.x + unit.width / 2
    raise AssertionError("%s is not placed" % key)


# Trunks
def trunk(net, x, extra=()):
    ys = [line_y(row, net) for row in ROWS if (row.name, net) in spans] + list(extra)
    rect("M4", x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2, net)
    for row in ROWS:
        if (row.name, net) in spans:
            via("V3", x, line_y(row, net), net)
            spans[(row.name, net)].append(x)


trunk_x = {net: snap(anchor(name) + dx) for net, (name, dx) in TRUNKS.items()}


# Supply straps on Metal2 at both sides, VDD inside VSS, and the rails that reach them
STRAPS = {"VDD": (core + 0.6, core + 2.6), "VSS": (core + 3.2, core + 5.2)}
height = ROWS[-1].channel + 0.8 + len(ROWS[-1].tracks) * PITCH


def via_array(name, x0, y0, x1, y1, net):
    count_x = max(1, int((x1 - x0 - 0.1) / 0.5))
    count_y = max(1, int((y1 - y0 - 0.1) / 0.5))
    for i in range(count_x):
        for j in range(count_y):
            cx = x0 + (x1 - x0) * (i + 0.5) / count_x
            cy = y0 + (y1 - y0) * (j + 0.5) / count_y
            via(name, snap(cx), snap(cy), net)


for net, (inner, outer) in STRAPS.items():
    for side in (-1, 1):
        rect("M2", side * inner, 0, side * outer, height, net)
for row in ROWS:
    inner, outer = STRAPS[row.rail]
    rect("M1", -outer, row.y0, outer, row.y0 + RAIL, row.rail)
    for side in (-1, 1):
        via_array("V1", min(side * inner, side * outer), row.y0, max(side * inner, side * outer),
                  row.y0 + RAIL, row.rail)


# Substrate and well ties, one strip under a rail each
rows = {row.name: row for row in ROWS}


def tie(row_name):
    row = rows[row_name]
    kind = {"nmos": "ptap1", "pmos": "ntap1"}[row.kind]
    pcell(kind, dict(w=um(2 * core - 0.4), l=um(RAIL)), -core + 0.2, row.y0)


tie("sinks")
tie("tails")
tie("pairs")
tie("sources")
tie("cascodes")
tie("detector")  # the only tie of the outputs and detector rows

# one NWell over both PMOS rows
rect("NWell", -core - 0.3, rows["sources"].y0 - 0.3, core + 0.3, rows["cascodes"].top + 0.3)
# pSD over each PMOS row in one piece, gate bars included
for row in (rows["sources"], rows["cascodes"]):
    first, last = row.units[0], row.units[-1]
    rect("pSD", first.x - 0.18, first.bottom - 0.3, last.x + last.width + 0.18, row.top + 0.1)


# Capacitors over the channel of the last row: Miller caps outside, detector caps in the middle
extra = {}  # net -> more y that its trunk must reach
detector = rows["detector"]
base = snap(height + 1.0)


def capacitor(name, x, y):
    spec = DEVICES[device(name)]
    placed.add(device(name))
    cell, trans = pcell("cmim", dict(w=um(spec["w"]), l=um(spec["l"])), x + 0.6, y + 0.6)
    plate = [trans * s.dbox for s in cell.shapes(layer("TM1")).each()][0]
    bottom = pya.DBox(x, y, x + spec["w"] + 1.2, y + spec["l"] + 1.2)
    return spec["nets"], plate, bottom


miller = DEVICES[device("Cc1")]["w"] + 1.2
sense = DEVICES[device("Cdp")]["w"] + 1.2
caps = {
    "Cc1": capacitor("Cc1", -core, base),
    "Cdp": capacitor("Cdp", -sense, base),
    "Cdn": capacitor("Cdn", 0.0, base),
    "Cc2": capacitor("Cc2", core - miller, base),
}
for left, right in (("Cc1", "Cdp"), ("Cdn", "Cc2")):
    (top_net, _), plate_a, _ = caps[left]
    _, plate_b, _ = caps[right]
    rect("TM1", plate_a.right - 0.5, plate_b.bottom + 0.5, plate_b.left + 0.5, plate_b.bottom + 2.5, top_net)

# top plates down to Metal4 below the caps, on the output trunks
for name in ("Cc1", "Cc2"):
    (top_net, bottom_net), plate, bottom = caps[name]
    x = trunk_x[top_net]
    land = base - 1.6
    via("TV1", x, land, top_net)
    rect("TM1", x - 0.82, land, x + 0.82, plate.bottom + 1.0, top_net)
    via("V4", x, land, top_net)
    extra.setdefault(top_net, []).append(land)

# detector caps' bottom plates (one Metal5 piece) down to the CMD track
cmd = caps["Cdp"][0][1]
rect("M5", -0.5, base - 1.0, 0.5, base + 0.01, cmd)
via("V4", 0.0, base - 0.5, cmd)
trunk_x[cmd] = 0.0
extra.setdefault(cmd, []).append(base - 0.5)


# Resistor columns beyond the straps: Rz inside, the detector resistor outside
def column(name, x, top_y, top_net, bottom_row):
    """A straight resistor hanging from top_y, its lower end joined to a track of bottom_row."""
    spec = DEVICES[device(name)]
    placed.add(device(name))
    assert top_net in spec["nets"]
    bottom_net = [n for n in spec["nets"][:2] if n != top_net][0]
    cell = layout.create_cell(spec["model"], "SG13_dev", dict(w=um(spec["w"]), l=um(spec["l"]), b="0", ps="0.18u"))
    heads = sorted((s.dbox for s in cell.shapes(layer("M1")).each()), key=lambda b: b.center().y)
    dx = x - heads[0].center().x
    dy = top_y - heads[-1].center().y
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, snap(dx), snap(dy))))
    ends = []
    for head, net in ((heads[-1], top_net), (heads[0], bottom_net)):
        centre = head.center()
        cx, cy = snap(centre.x + dx), snap(centre.y + dy)
        rect("M1", cx - 0.2, cy - PAD / 2, cx + 0.2, cy + PAD / 2, net)
        ends.append((cx, cy, net))
    cx, cy, net = ends[1]
    stack(cx, cy, "M1", "M4", net)
    target = line_y(rows[bottom_row], net)
    rect("M4", cx - WIRE / 2, min(cy, target) - PAD / 2, cx + WIRE / 2, max(cy, target) + PAD / 2, net)
    via("V3", cx, target, net)
    spans.setdefault((bottom_row, net), []).append(cx)
    return ends[0]


inner_x = core + 6.4
outer_x = core + 8.6
edge = core + 10.0
for side, miller_name, sense_name in ((-1, "Cc1", "Rdp"), (1, "Cc2", "Rdn")):
    (top_net, zero_net), plate, bottom = caps[miller_name]
    rz = "Rz1" if side < 0 else "Rz2"
    mid = snap(bottom.center().y)
    cx, cy, _ = column(rz, side * inner_x, mid, zero_net, "sources")
    stack(cx, cy, "M1", "M4", zero_net)
    tab = bottom.left - 1.0 if side < 0 else bottom.right
    rect("M5", tab, mid - 0.6, tab + 1.0, mid + 0.6, zero_net)
    via("V4", tab + 0.5, mid, zero_net)
    rect("M4", min(cx, tab + 0.5) - PAD / 2, mid - WIRE / 2, max(cx, tab + 0.5) + PAD / 2, mid + WIRE / 2, zero_net)
    cx, cy, _ = column(sense_name, side * outer_x, line_y(detector, cmd), cmd, "sources")
    stack(cx, cy, "M1", "M3", cmd)
    spans[("detector", cmd)].append(cx)


# Trunks, then every track from its leftmost to its rightmost point
for net, x in trunk_x.items():
    trunk(net, x, extra.get(net, ()))

for net, (row_name, side) in PORTS.items():
    spans.setdefault((row_name, net), []).append(side * edge)

for row in ROWS:
    for line in row.tracks:
        reach = []
        for net in line.split("|"):
            xs = spans.get((row.name, net))
            assert xs, "track %s above row %s is unused" % (net, row.name)
            reach.append((min(xs), max(xs), net))
            y = line_y(row, net)
            rect("M3", min(xs) - PAD / 2, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2, net)
        for (_, right, a), (left, _, b) in zip(reach, reach[1:]):
            assert right + PAD + 0.3 < left, "%s and %s overlap on one line above %s" % (a, b, row.name)


# Port labels
def label(metal, x, y, net):
    box = rect(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer(TEXT[metal])).insert(pya.DText(net, snap(x), snap(y)))


for net, (row_name, side) in PORTS.items():
    label("M3", side * (edge - 0.1), line_y(rows[row_name], net), net)
for net, (inner, outer) in STRAPS.items():
    label("M2", -(inner + outer) / 2, 0.5, net)


# Short and spacing check of the drawn wires, net against net
def check():
    problems = []
    for metal in METALS:
        regions = {}
        for name, box, net in drawn:
            if name == metal:
                regions.setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
        space = int(round(SPACE[metal] / layout.dbu))
        nets = sorted(regions)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                ra, rb = regions[a], regions[b]
                if not ra.bbox().enlarged(space, space).overlaps(rb.bbox()):
                    continue
                touch = ra & rb
                close = ra.separation_check(rb, space)
                for where in list(touch.each())[:2] + [e.first.p1 for e in list(close.each())[:2]]:
                    problems.append("%s: %s against %s near %s" % (metal, a, b, where.bbox().center() * layout.dbu
                                                                  if hasattr(where, "bbox") else where * layout.dbu))
    return problems


problems = check()
problems += ["%s is in the netlists but not drawn" % key for key in sorted(set(DEVICES) - placed)]
for problem in problems:
    print("layout check:", problem)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f x %.1f um" % (OUT, 2 * edge, top.dbbox().height()))
if problems:
    raise SystemExit(1)
