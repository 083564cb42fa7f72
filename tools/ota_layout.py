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
            if tokens[0].startswith("."):
                continue
            assert tokens[0][0] in "Xx", "%s in %s is no kit device" % (tokens[0], path)
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=") for t in tokens if "=" in t)
            model = nodes.pop()
            nets = [outer.get(n, "%s_%s" % (prefix, n)) for n in nodes]
            size = {k: si(params[k]) for k in ("w", "l") if k in params}
            devices["%s.%s" % (prefix, tokens[0][1:])] = dict(model=model, nets=nets, ng=int(params.get("ng", 1)), **size)
    return devices


DEVICES = read_netlists()
undrawn = {key: spec["ng"] for key, spec in DEVICES.items()}  # fingers not drawn yet


def device(name):
    found = [name] if name in DEVICES else [key for key in DEVICES if key.split(".", 1)[1] == name]
    assert len(found) == 1, "device %s: %s" % (name, found or "not in the netlists")
    return found[0]


def take(name, fingers=None):
    """Fingers of a device for one PCell, all that are left by default; every finger is drawn exactly once."""
    key = device(name)
    fingers = fingers or undrawn[key]
    assert 0 < fingers <= undrawn[key], "%s: %d fingers asked, %d left" % (key, fingers, undrawn[key])
    undrawn[key] -= fingers
    return key, fingers


# Layout and layers

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "M2.pin": (10, 2), "M3.pin": (30, 2), "M2.text": (10, 25), "M3.text": (30, 25),
}
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}
index = {}


def layer(name):
    if name not in index:
        index[name] = layout.layer(*LAYERS[name])
    return index[name]


def snap(value):
    return round(value / 0.005) * 0.005


drawn = []  # (layer, box, net) of every wire, for the short check at the end


def rect(name, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer(name)).insert(box)
    if net is not None:
        drawn.append((name, box, net))


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert cell is not None, "PCell %s did not build" % name
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def at(x, y, rotation=0, mirror=False):
    return pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))


def um(value):
    return "%.3fu" % value


# Vias, with pads on the metals below and above
PAD = 0.29


def via(name, x, y, net):
    half = 0.21 if name == "TV1" else 0.095
    rect(name, x - half, y - half, x + half, y + half)
    if name == "TV1":
        rect("M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
        rect("TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
    else:
        level = int(name[1])
        for metal in ("M%d" % level, "M%d" % (level + 1)):
            rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)


def stack(x, y, low, high, net):
    """Vias from Metal low up to Metal high at one point; a pad alone on a metal gets its minimum area."""
    for level in range(low, high):
        via("V%d" % level, x, y, net)
        if level > low:
            rect("M%d" % level, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


# Row geometry
RAIL = 1.0          # supply rail and tie strip height
RAIL_GAP = 0.4      # rail to source bus
BUS = 0.4           # source bus on Metal1
BUS_GAP = 0.25      # source bus to diffusion
STRAP = 0.38        # drain strap on Metal2, inside the diffusion's gate-side end
GATE = 0.30         # gate bar on GatPoly and Metal1, beyond the diffusion
PITCH = 0.56        # Metal3 track pitch in a channel, and Metal4 trunk pitch
WIRE = 0.30         # Metal3 track and Metal4 trunk width
SPACING = 0.6       # between devices in a row
LINE_GAP = PAD + 0.3  # between the end points of two nets on one track


class Mos:
    """One MOS PCell of some fingers of a device, with its nets as drain, gate, source."""

    def __init__(self, name, nets, finger, l, ng, kind):
        self.name, self.nets, self.finger, self.l, self.ng, self.kind = name, nets, finger, l, ng, kind
        # the PCell leaves out the contacts of a narrow finger off the 10 nm grid
        assert finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-6, "%s: finger of %.4f um" % (name, finger)
        self.pitch = l + 0.38  # contact column, two gate spacings and the gate, as the PCell draws them
        self.width = 0.30 + ng * self.pitch
        # a switch dummy, with its drain on its source, gets one bus on every column and no source stub
        self.linked = nets[0] == nets[2]

    def place(self, x, mirror):
        self.x, self.mirror = snap(x), mirror
        column = lambda i: self.x + (self.width - 0.15 - i * self.pitch if mirror else 0.15 + i * self.pitch)
        self.sources = [column(i) for i in range(0, self.ng + 1, 2)]
        self.drains = [column(i) for i in range(1, self.ng + 1, 2)]
        self.gate_x = self.source_x = self.sources[0]
        self.drain_x = self.drains[-1]

    def draw(self, row):
        """In the row's own frame (rail at 0, gates above), which fy turns over in a flipped row. Every
        device meets the gate side of its row, so that its stubs to the channel are short."""
        fy, base, t = row.fy, row.bottom, row.bottom + row.finger
        b = t - self.finger
        pcell(self.kind, dict(w=um(self.finger * self.ng), l=um(self.l), ng=self.ng),
              at(self.x + (self.width if self.mirror else 0), fy(b), 180 if self.mirror else 0, self.mirror != row.flip))
        drain, gate, source = self.nets
        for x in self.sources + self.drains:
            net = source if x in self.sources else drain
            drawn.append(("M1", pya.DBox(x - 0.08, min(fy(b), fy(t)), x + 0.08, max(fy(b), fy(t))), net))

        # gate bar
        polys = [(self.x + 0.34 + i * self.pitch, self.x + 0.34 + i * self.pitch + self.l) for i in range(self.ng)]
        if self.mirror:
            polys = [(2 * self.x + self.width - c, 2 * self.x + self.width - a) for a, c in polys]
        extend = max(0.05, 0.15 - self.l / 2)
        left, right = min(p[0] for p in polys) - extend, max(p[1] for p in polys) + extend
        rect("GatPoly", left, fy(t + 0.15), right, fy(t + 0.18 + GATE))
        for a, c in polys:
            rect("Cont", (a + c) / 2 - 0.08, fy(t + 0.25), (a + c) / 2 + 0.08, fy(t + 0.41))
        self.gate_y = fy(t + 0.18 + GATE / 2)
        rect("M1", min(left, self.gate_x - PAD / 2), fy(t + 0.18), max(right, self.gate_x + PAD / 2), fy(t + 0.18 + GATE), gate)

        # drain strap
        self.drain_y = fy(t - STRAP / 2)
        for x in self.drains:
            via("V1", x, self.drain_y, drain)
        rect("M2", min(self.drains) - PAD / 2, fy(t - STRAP), max(self.drains) + PAD / 2, fy(t), drain)

        # source bus
        self.bus_y, self.rail_side = fy(base - BUS_GAP - BUS / 2), fy(base - BUS_GAP - BUS)
        columns = self.sources + (self.drains if self.linked else [])
        self.bus_x = (min(columns) - 0.08, max(columns) + 0.08)
        rect("M1", self.bus_x[0], self.rail_side, self.bus_x[1], fy(base - BUS_GAP), source)
        for x in columns:
            rect("M1", x - 0.08, fy(base - BUS_GAP - 0.01), x + 0.08, fy(b + 0.01), source)


def expand(item, kind):
    """A device ("M3"), some of its fingers ("MT/7"), or an interleaved pair as
    (pattern, [A devices], [B devices], fingers a unit), with a dummy at each end."""
    def mos(name, fingers=None):
        key, fingers = take(name, fingers)
        spec = DEVICES[key]
        assert spec["model"] == "sg13_lv_" + kind, "%s is not a %s" % (key, kind)
        return Mos(key, tuple(spec["nets"][:3]), spec["w"] / spec["ng"], spec["l"], fingers, kind)

    if isinstance(item, str):
        name, _, count = item.partition("/")
        return [mos(name, int(count) if count else None)]
    pattern, group_a, group_b, unit = item
    groups = {"A": group_a, "B": group_b}
    units = [mos(next(n for n in groups[letter] if undrawn[device(n)]), unit) for letter in pattern]
    rail = {"nmos": "VSS", "pmos": "VDD"}[kind]
    dummy = lambda: Mos("dummy", (rail, rail, rail), units[0].finger, units[0].l, 1, kind)
    return [dummy()] + units + [dummy()]


def span(units):
    return sum(unit.width for unit in units) + SPACING * max(0, len(units) - 1)


def lay(units, x, mirror):
    for unit in units:
        unit.place(x, mirror)
        x += unit.width + SPACING


class Row:
    """Devices over a supply rail, drains and gates into the channel on their gate side and sources into the
    other. A flipped row has its rail on top and its gates facing down. The centre items sit on the centre
    line, and each slot puts its right item as the mirror image of its left one, so that matched pairs are
    mirrored about the centre line."""

    def __init__(self, name, kind, centre, slots=(), flip=False, height=0.0):
        self.name, self.kind, self.flip = name, kind, flip
        self.rail = {"nmos": "VSS", "pmos": "VDD"}[kind]
        units = [u for item in centre for u in expand(item, kind)]
        lay(units, -span(units) / 2, False)
        edge = span(units) / 2
        for left, right in slots:
            group_l = expand(left, kind) if left else []
            group_r = expand(right, kind)[::-1] if right else []
            lay(group_l, -edge - SPACING - span(group_l), False)
            lay(group_r, edge + SPACING, True)
            units += group_l + group_r
            edge += SPACING + max(span(group_l), span(group_r))
        self.units = sorted(units, key=lambda unit: unit.x)
        self.half = edge
        self.bottom = RAIL + RAIL_GAP + BUS + BUS_GAP  # of the diffusion, in the row's own frame
        # a row that has a capacitor beside it is made as tall, its devices at the gate side as always
        self.finger = max([unit.finger for unit in self.units] + [height - self.bottom - 0.18 - GATE - 0.3])
        self.body = self.bottom + self.finger + 0.18 + GATE + 0.3

    def fy(self, y):
        return self.y0 + (self.body - y if self.flip else y)


# Floor plan, bottom to top. Both PMOS rows face the pairs row, so that O1P and O1N lie in the one
# channel between them. The stage-2 row lies alone over the PMOS rows, so that its tie is the only one
# within the latch-up reach of its N+ areas. Its fixed sinks sit beside the cmfb2 replica, and the driven
# sinks, the refresh switches and their dummies lie outward of them, next to the level-shift capacitor
# of their own side, which stands in the row beside them.
INPUT = ("ABBA", ["M1a", "M1b", "M1c", "M1d"], ["M2a", "M2b", "M2c", "M2d"], 1)
LEVEL_SHIFT = {"Clsp": -1, "Clsn": 1}  # capacitor and side
ROWS = [
    Row("tail", "nmos", ["M0"], [("MT/7", "MT/7"), ("M18", "MNQ"), ("M20", None)]),
    Row("detector", "nmos", [("ABBAABBA", ["MC1"], ["MC2"], 8)]),
    Row("sinks", "nmos", ["M0C"], [("MTF/8", "MTF/7"), ("M9", "M10"), ("MTA", "MTB"), ("M7", "MPN")]),
    # the switches' order keeps their clock stubs from crossing those of the PMOS switches
    Row("pairs", "nmos", ["MR3", "MR5", "MR1"], [(INPUT, INPUT), (("ABBA", ["MA1"], ["MA2"], 2), ("ABBA", ["MB1"], ["MB2"], 2)),
                                                  ("M15", "M16"), ("MFC/3", "MFC/3")]),
    Row("cascodes", "pmos", ["MR2", "MR6", "MR4"], [("M5", "M6"), ("MDC", None), ("MXC", "MYC"), ("M11", "M13")], flip=True),
    Row("sources", "pmos", ["cm1.MD"], [("M3", "M4"), ("MX", "MY"), ("MXA", "MXB"), ("MLA", "MLB"), ("MM", "MPQ"),
                                        ("M8", "M17"), ("M19", "MPP")], flip=True),
    Row("outputs", "nmos", ["cm2.MD"], [("M12f", "M14f"), ("M12d", "M14d"), ("MGp", "MGn"), ("MGpd", "MGnd")],
        height=max(DEVICES[device(name)]["l"] for name in LEVEL_SHIFT) + 1.2),
]
rows = {row.name: row for row in ROWS}
OUTPUTS = ROWS.index(rows["outputs"])

# Metal5 plates of the level-shift capacitors, from 2 um outward of the stage-2 row
shift_inner = rows["outputs"].half + 2.0
shift_width = {name: DEVICES[device(name)]["w"] + 1.2 for name in LEVEL_SHIFT}
core = max([row.half for row in ROWS] + [shift_inner + width for width in shift_width.values()]) + 0.6

# Ports on the edge, as (row under the channel that holds the track, side), in the order of their tracks
PORTS = {
    "VBN": ("tail", -1), "SP": ("pairs", -1), "SN": ("pairs", 1), "VREF1": ("pairs", -1),
    "VCMFB1G": ("cascodes", 1), "VCMFB1": ("cascodes", 1), "P1": ("sources", -1), "P1B": ("sources", -1),
    "VCMFB2G": ("sources", 1), "VCMFB2": ("sources", 1), "OUTP": ("outputs", -1), "OUTN": ("outputs", 1),
    "VOCM": ("detector", -1),
}
MIRROR = {"O1P": "O1N", "OUTP": "OUTN", "SP": "SN", "amp_FP": "amp_FN", "amp_BP": "amp_BN",
          "cm2_DA": "cm2_DB", "cm1_SA": "cm1_SB", "cm1_NXD": "cm1_NYD", "DRVP": "DRVN"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Supply straps beside the rows, then the resistor columns: Rz inside, the detector resistor outside
STRAPS = {"VDD": (core + 0.6, core + 2.6), "VSS": (core + 3.2, core + 5.2)}
inner_x, outer_x, edge = core + 6.4, core + 8.6, core + 10.0


# Connections: every stub, as (channel, net, x, unit, what); channel k lies above row k. Devices side by
# side with one source net share their bus, which needs no stub of its own if it reaches a linked drain.

def connections():
    for number, row in enumerate(ROWS):
        runs = []
        for unit in row.units:
            if runs and unit.nets[2] == runs[-1][-1].nets[2] and "dummy" not in (unit.name, runs[-1][-1].name):
                runs[-1].append(unit)
            else:
                runs.append([unit])
        for run in runs:
            for unit in run:
                if unit.name != "dummy":
                    yield number - row.flip, unit.nets[1], unit.gate_x, unit, "gate"
                    yield number - row.flip, unit.nets[0], unit.drain_x, unit, "drain"
            first = run[0]
            if first.name != "dummy" and first.nets[2] != row.rail and not any(unit.linked for unit in run):
                far = number - 1 + row.flip
                assert 0 <= far < len(ROWS), "%s has its source on %s outside the rows" % (first.name, first.nets[2])
                yield far, first.nets[2], first.source_x, first, "source"


points = {}  # (channel, net) -> x of everything on its track
stubs = {}   # channel -> (x, net, True if the stub comes from the row below)
for channel, net, x, unit, what in connections():
    points.setdefault((channel, net), []).append(x)
    stubs.setdefault(channel, []).append((x, net, unit in ROWS[channel].units))
for net, (row_name, side) in PORTS.items():
    points.setdefault((ROWS.index(rows[row_name]), net), []).append(side * edge)

# Resistor ends joined to a track: (device, net, row under the track, column x)
COLUMN_ENDS = [("Rz1", "O1P", "pairs", -inner_x), ("Rz2", "O1N", "pairs", inner_x),
               ("Rdp", "cm2_CMD", "detector", -outer_x), ("Rdn", "cm2_CMD", "detector", outer_x),
               ("Rdp", "OUTP", "outputs", -outer_x), ("Rdn", "OUTN", "outputs", outer_x)]
for _, net, row_name, x in COLUMN_ENDS:
    points.setdefault((ROWS.index(rows[row_name]), net), []).append(x)


# Capacitors over the last row: Miller caps outside, detector caps beside the lag cap in the middle
CAP_ORDER = ["Cc1", "Cdp", "Clag", "Cdn", "Cc2"]
cap_width = {name: DEVICES[device(name)]["w"] + 1.2 for name in CAP_ORDER}
cap_x = {}
x = -(sum(cap_width.values()) + len(CAP_ORDER) - 1) / 2
for name in CAP_ORDER:
    cap_x[name] = x
    x += cap_width[name] + 1.0

# Nets that reach the capacitors have their trunks under them, as (x, highest channel). The output
# trunks pass the stage-2 row at least 1 um outward of the level-shift capacitors. A level-shift
# capacitor takes its stage-1 output on a trunk 1 um inward of its plate, and its sink gate net on a
# riser that drops from the channel above onto the plate's margin.
TOP = len(ROWS)  # the capacitors, as a channel above the last row
shift_outer = shift_inner + max(shift_width.values())
FIXED = {"OUTP": (min(cap_x["Cc1"] + cap_width["Cc1"] / 2, -shift_outer - 1.0), TOP),
         "OUTN": (max(cap_x["Cc2"] + cap_width["Cc2"] / 2, shift_outer + 1.0), TOP),
         "cm2_CMD": (-1.0, TOP), "VOCM": (1.0, TOP)}
for name, side in LEVEL_SHIFT.items():
    top_net, bottom_net = DEVICES[device(name)]["nets"][:2]
    FIXED[top_net] = (side * (shift_inner - 1.0), OUTPUTS)
    FIXED[bottom_net] = (side * (shift_inner + 1.5), OUTPUTS)


# Trunks on Metal4 join a net's tracks in several channels, mirrored for mirrored nets
CLOCKS = {"P1", "P1B"}


def channels_of(net):
    return {channel for channel, name in points if name == net} | ({FIXED[net][1]} if net in FIXED else set())


def free(x, low, high, net):
    """Whether a trunk fits at x; a clock trunk keeps 3 um from every trunk of another net but a clock, and
    no trunk that passes the stage-2 row runs under a level-shift capacitor."""
    if low < OUTPUTS <= high and any(shift_inner - PITCH < abs(x) < shift_inner + width + PITCH
                                     for width in shift_width.values()):
        return False
    return abs(x) < core and all(abs(x - tx) >= (3.0 if (net in CLOCKS) != (other in CLOCKS) else PITCH)
                                 for other, (tx, tl, th) in trunks.items() if tl <= high and low <= th)


trunks = {net: (snap(x), min(channels_of(net)), max(channels_of(net))) for net, (x, _) in FIXED.items()}
wanted = {}
for net in sorted({name for _, name in points} - set(trunks)):
    found = channels_of(net)
    if len(found) > 1:
        xs = sorted(x for (c, name), values in points.items() if name == net for x in values if abs(x) < core)
        wanted[net] = (xs[len(xs) // 2], min(found), max(found))
for net, (x, low, high) in sorted(wanted.items(), key=lambda item: item[1][1] - item[1][2]):
    if net in trunks:
        continue
    partner = MIRROR.get(net)
    for step in range(400):
        candidate = snap(x + (step + 1) // 2 * PITCH / 2 * (1 if step % 2 else -1))
        if free(candidate, low, high, net) and (partner is None or (free(-candidate, low, high, partner) and candidate * x > 0)):
            break
    else:
        raise AssertionError("no room for the trunk of %s" % net)
    trunks[net] = (candidate, low, high)
    if partner:
        trunks[partner] = (-candidate, low, high)
for net, (x, low, high) in trunks.items():
    for channel in range(low, high + 1):
        if (channel, net) in points:
            points[(channel, net)].append(x)


# Tracks. A net reached from below at the x of another net reached from above must lie under it, or their
# stubs would cross; each net then takes the lowest track that it can share. The stage-1 outputs take the
# lowest tracks and the clocks the highest, so that the switches' stubs of the two run side by side for as
# short a way as can be. The tracks beside the outputs stay empty where they run, so that no port line
# couples to one output more than to the other.
LOW = ["O1P", "O1N"]
QUIET = {"OUTP", "OUTN"}


def fits(used, number, low, high, quiet):
    for near in (number - 1, number, number + 1):
        for a, b, other in (used[near] if 0 <= near < len(used) else []):
            if (near == number or quiet or other) and low < b + LINE_GAP and a < high + LINE_GAP:
                return False
    return True


def reach(xs):
    """The ends of a track, at least 0.5 um apart for the minimum area of Metal3."""
    grow = max(0.0, 0.25 - (max(xs) - min(xs)) / 2)
    return min(xs) - grow, max(xs) + grow


lines = {}  # (channel, net) -> track number
counts = []
for channel in range(len(ROWS)):
    below = {}  # net -> nets whose tracks must lie under its own
    for xa, a, up_a in stubs.get(channel, []):
        for xb, b, up_b in stubs.get(channel, []):
            if up_a and not up_b and a != b and abs(xa - xb) < PAD + 0.21:
                below.setdefault(b, set()).add(a)
    order = {net: i for i, net in enumerate(LOW + list(PORTS))}
    waiting = sorted((net for c, net in points if c == channel),
                     key=lambda n: (n in CLOCKS, order.get(n, 99), min(points[(channel, n)])))
    used = []
    while waiting:
        placed = {net for c, net in lines if c == channel}
        net = next((n for n in waiting if below.get(n, set()) <= placed), None)
        assert net, "stubs cross in the channel above %s: %s" % (ROWS[channel].name, waiting)
        waiting.remove(net)
        low, high = reach(points[(channel, net)])
        number = max([lines[(channel, n)] + 1 for n in below.get(net, ())], default=0)
        while not fits(used, number, low, high, net in QUIET):
            number += 1
        used.extend([] for _ in range(number + 1 - len(used)))
        used[number].append((low, high, net in QUIET))
        lines[(channel, net)] = number
    counts.append(len(used))


# Rows, bottom to top
y = 0.0
for number, row in enumerate(ROWS):
    row.y0 = y
    for unit in row.units:
        unit.draw(row)
    row.channel = y + row.body
    y = snap(row.channel + 0.8 + counts[number] * PITCH)
height = y


def line_y(channel, net):
    return ROWS[channel].channel + 0.4 + lines[(channel, net)] * PITCH + WIRE / 2


# Stubs on Metal2 from the devices to their tracks; two stubs of a net that meet from both rows share a via
landed = {}
for channel, net, x, unit, what in connections():
    y0 = {"gate": unit.gate_y, "drain": unit.drain_y, "source": unit.bus_y}[what]
    if what != "drain":
        via("V1", x, y0, net)
    y1 = line_y(channel, net)
    rect("M2", x - PAD / 2, min(y0, y1) - PAD / 2, x + PAD / 2, max(y0, y1) + PAD / 2, net)
    near = [other for other in landed.get((channel, net), []) if abs(other - x) < PAD + 0.21]
    if near:
        rect("M2", min(x, near[0]), y1 - PAD / 2, max(x, near[0]), y1 + PAD / 2, net)
    else:
        via("V2", x, y1, net)
        landed.setdefault((channel, net), []).append(x)

# Source buses into the rail or on into the next device, and dummies tied down
for row in ROWS:
    previous = None
    for unit in row.units:
        source = unit.nets[2]
        if source == row.rail:
            rect("M1", unit.bus_x[0], row.fy(RAIL - 0.01), unit.bus_x[1], unit.rail_side, source)
        elif previous is not None and previous.nets[2] == source:
            rect("M1", previous.bus_x[1] - 0.01, row.fy(RAIL + RAIL_GAP), unit.bus_x[0] + 0.01, row.fy(RAIL + RAIL_GAP + BUS), source)
        if unit.name == "dummy":
            via("V1", unit.gate_x, unit.gate_y, row.rail)
            via("V1", unit.gate_x, row.fy(RAIL / 2), row.rail)
            rect("M2", unit.gate_x - PAD / 2, row.fy(RAIL / 2), unit.gate_x + PAD / 2, unit.gate_y, row.rail)
            rect("M2", unit.gate_x, unit.drain_y - STRAP / 2, unit.drain_x, unit.drain_y + STRAP / 2, row.rail)
        previous = unit

# Tracks on Metal3
for (channel, net), xs in points.items():
    low, high = reach(xs)
    rect("M3", low - PAD / 2, line_y(channel, net) - WIRE / 2, high + PAD / 2, line_y(channel, net) + WIRE / 2, net)


# Capacitors
base = snap(height + 1.0)
caps = {}
for name in CAP_ORDER:
    key, _ = take(name)
    spec = DEVICES[key]
    trans = at(cap_x[name] + 0.6, base + 0.6)
    cell = pcell("cmim", dict(w=um(spec["w"]), l=um(spec["l"])), trans)
    plate = [trans * s.dbox for s in cell.shapes(layer("TM1")).each()][0]
    caps[name] = (spec["nets"], plate, pya.DBox(cap_x[name], base, cap_x[name] + cap_width[name], base + spec["l"] + 1.2))

# output top plates joined on TopMetal1, and down to their trunks below the caps
extra = {}  # net -> more y that its trunk must reach
land = base - 1.6
for miller, sense in (("Cc1", "Cdp"), ("Cc2", "Cdn")):
    (net, _), plate, _ = caps[miller]
    other = caps[sense][1]
    rect("TM1", min(plate.right, other.right) - 0.5, other.bottom + 0.5, max(plate.left, other.left) + 0.5,
         other.bottom + 2.5, net)
    x = trunks[net][0]
    via("TV1", x, land, net)
    rect("TM1", x - 0.82, land, x + 0.82, plate.bottom + 1.0, net)
    via("V4", x, land, net)
    extra[net] = land

# detector node: both detector caps' bottom plates and the lag cap's top plate on one Metal5 strip
cmd, vocm = caps["Clag"][0]
strip = (base - 3.0, base - 2.0)
rect("M5", caps["Cdp"][2].center().x, strip[0], caps["Cdn"][2].center().x, strip[1], cmd)
for name in ("Cdp", "Cdn"):
    rect("M5", caps[name][2].center().x - 1.0, strip[0], caps[name][2].center().x + 1.0, base + 0.01, cmd)
via("TV1", 0.0, sum(strip) / 2, cmd)
rect("TM1", -0.82, sum(strip) / 2, 0.82, caps["Clag"][1].bottom + 1.0, cmd)
via("V4", trunks[cmd][0], sum(strip) / 2, cmd)
extra[cmd] = sum(strip) / 2

# lag cap's bottom plate straight down to its trunk
via("V4", trunks[vocm][0], base + 0.3, vocm)
extra[vocm] = base + 0.3

# level-shift capacitors in the stage-2 row, level with its top
row = rows["outputs"]
for name, side in LEVEL_SHIFT.items():
    key, _ = take(name)
    spec = DEVICES[key]
    top_net, bottom_net = spec["nets"][:2]
    inner, outer = side * shift_inner, side * (shift_inner + shift_width[name])
    box = pya.DBox(min(inner, outer), row.y0 + row.body - spec["l"] - 1.2, max(inner, outer), row.y0 + row.body)
    trans = at(box.left + 0.6, box.bottom + 0.6)
    cell = pcell("cmim", dict(w=um(spec["w"]), l=um(spec["l"])), trans)
    plate = [trans * s.dbox for s in cell.shapes(layer("TM1")).each()][0]
    caps[name] = (spec["nets"], plate, box)

    # top plate out to its trunk on TopMetal1, at mid height
    x, mid = trunks[top_net][0], snap(box.center().y)
    via("V4", x, mid, top_net)
    via("TV1", x, mid, top_net)
    rect("TM1", x, mid - 0.82, plate.right - 1.0 if side < 0 else plate.left + 1.0, mid + 0.82, top_net)
    extra[top_net] = mid

    # bottom plate up from its margin
    x = trunks[bottom_net][0]
    via("V4", x, box.top - 0.3, bottom_net)
    extra[bottom_net] = box.top - 0.3

# every plate joins the short check
for (top_net, bottom_net), plate, box in caps.values():
    drawn.append(("TM1", plate, top_net))
    drawn.append(("M5", box, bottom_net))


# Trunks
for net, (x, low, high) in trunks.items():
    ys = [line_y(c, net) for c in range(low, high + 1) if (c, net) in lines] + ([extra[net]] if net in extra else [])
    rect("M4", x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2, net)
    for c in range(low, high + 1):
        if (c, net) in lines:
            via("V3", x, line_y(c, net), net)


# Resistor columns: each hangs from its upper end, and an end that meets a track drops to it on Metal4
def column_target(name, net):
    found = [row_name for device_name, end, row_name, _ in COLUMN_ENDS if (device_name, end) == (name, net)]
    return line_y(ROWS.index(rows[found[0]]), net) if found else None


def crosses(x, low, high, net):
    """Whether Metal3 at x from low to high, with its via pads, comes within spacing of another net's track."""
    for channel, other in lines:
        if other != net:
            a, b = reach(points[(channel, other)])
            y = line_y(channel, other)
            if a - PAD / 2 - 0.41 < x < b + PAD / 2 + 0.41 and low - 0.56 < y < high + 0.56:
                return True
    return False


def column(name, x, top_y, top_net):
    """A column hangs lower than top_y where one of its ends would land among the tracks of other nets."""
    key, _ = take(name)
    spec = DEVICES[key]
    cell = layout.create_cell(spec["model"], "SG13_dev", dict(w=um(spec["w"]), l=um(spec["l"]), b="0", ps="0.18u"))
    heads = sorted((s.dbox for s in cell.shapes(layer("M1")).each()), key=lambda box: box.center().y)
    nets = sorted(spec["nets"][:2], key=lambda n: n == top_net)
    dx = x - heads[0].center().x
    for step in range(100):
        dy = top_y - heads[-1].center().y - 0.5 * step
        clear = True
        for head, net in zip(heads, nets):
            cy = snap(head.center().y + dy)
            target = column_target(name, net)
            reach_y = target if target is not None and abs(target - cy) < 1.0 else cy
            clear = clear and not crosses(snap(head.center().x + dx), min(cy, reach_y), max(cy, reach_y), net)
        if clear:
            break
    else:
        raise AssertionError("no room for the ends of %s" % name)
    top.insert(pya.DCellInstArray(cell.cell_index(), at(dx, dy)))
    ends = {}
    for head, net in zip(heads, nets):
        cx, cy = snap(head.center().x + dx), snap(head.center().y + dy)
        rect("M1", cx - 0.2, cy - PAD / 2, cx + 0.2, cy + PAD / 2, net)
        ends[net] = (cx, cy)
    for device_name, net, row_name, _ in COLUMN_ENDS:
        if device_name == name and net in ends:
            cx, cy = ends[net]
            target = column_target(name, net)
            if abs(target - cy) < 1.0:
                stack(cx, cy, 1, 3, net)
                rect("M3", cx - 0.2, min(cy, target) - 0.2, cx + 0.2, max(cy, target) + 0.2, net)
            else:
                stack(cx, cy, 1, 4, net)
                rect("M4", cx - WIRE / 2, min(cy, target) - PAD / 2, cx + WIRE / 2, max(cy, target) + PAD / 2, net)
                via("V3", cx, target, net)
    return ends


for side, miller, rz, sense, output in ((-1, "Cc1", "Rz1", "Rdp", "OUTP"), (1, "Cc2", "Rz2", "Rdn", "OUTN")):
    (_, zero), _, bottom_plate = caps[miller]
    mid = snap(bottom_plate.center().y)
    cx, cy = column(rz, side * inner_x, mid, zero)[zero]
    stack(cx, cy, 1, 4, zero)
    rect("M4", cx - WIRE / 2, cy - PAD / 2, cx + WIRE / 2, mid + PAD / 2, zero)
    tab = bottom_plate.left - 1.0 if side < 0 else bottom_plate.right
    rect("M5", tab, mid - 0.6, tab + 1.0, mid + 0.6, zero)
    via("V4", tab + 0.5, mid, zero)
    rect("M4", min(cx, tab + 0.5) - PAD / 2, mid - WIRE / 2, max(cx, tab + 0.5) + PAD / 2, mid + WIRE / 2, zero)
    column(sense, side * outer_x, line_y(ROWS.index(rows["outputs"]), output), output)


# Supply straps on Metal2, and the rails that reach them over via arrays
for net, (inner, outer) in STRAPS.items():
    for side in (-1, 1):
        rect("M2", side * inner, 0, side * outer, height, net)
for row in ROWS:
    inner, outer = STRAPS[row.rail]
    low, high = sorted((row.fy(0), row.fy(RAIL)))
    rect("M1", -outer, low, outer, high, row.rail)
    for side in (-1, 1):
        for i in range(int((outer - inner) / 0.5)):
            for j in range(int(RAIL / 0.5)):
                via("V1", side * (inner + 0.25 + 0.5 * i), low + 0.25 + 0.5 * j, row.rail)


# Substrate and well ties, one strip under each rail
def tie(row_name):
    row = rows[row_name]
    kind = {"nmos": "ptap1", "pmos": "ntap1"}[row.kind]
    pcell(kind, dict(w=um(2 * core - 0.4), l=um(RAIL)), at(-core + 0.2, min(row.fy(0), row.fy(RAIL))))


tie("tail")
tie("detector")
tie("sinks")
tie("pairs")
tie("cascodes")
tie("sources")
tie("outputs")  # the only tie within reach of the stage-2 row

# one NWell over both PMOS rows, and pSD over each in one piece, gate bars included
rect("NWell", -core - 0.3, rows["cascodes"].y0, core + 0.3, rows["sources"].y0 + rows["sources"].body + 0.3)
for row in (rows["cascodes"], rows["sources"]):
    rect("pSD", row.units[0].x - 0.18, row.fy(row.bottom - 0.3), row.units[-1].x + row.units[-1].width + 0.18,
         row.fy(row.body - 0.2))


# Port labels
def label(metal, x, y, net):
    rect(metal + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer(metal + ".text")).insert(pya.DText(net, snap(x), snap(y)))


for net, (row_name, side) in PORTS.items():
    label("M3", side * (edge - 0.1), line_y(ROWS.index(rows[row_name]), net), net)

# The sink gate nets float in phase 2, so their ports are labelled on their own short tracks, over the
# risers to the level-shift capacitors, instead of running beside the outputs to the edge.
for name in LEVEL_SHIFT:
    net = DEVICES[device(name)]["nets"][1]
    label("M3", trunks[net][0], line_y(OUTPUTS, net), net)

for net, (inner, outer) in STRAPS.items():
    label("M2", -(inner + outer) / 2, 0.5, net)


# Short and spacing check of the drawn wires, net against net
problems = []
for metal, space in SPACE.items():
    regions = {}
    for name, box, net in drawn:
        if name == metal:
            regions.setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
    space = int(round(space / layout.dbu))
    nets = sorted(regions)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            ra, rb = regions[a], regions[b]
            if ra.bbox().enlarged(space, space).overlaps(rb.bbox()):
                places = [p.bbox().center() for p in list((ra & rb).each())[:2]]
                places += [e.first.p1 for e in list(ra.separation_check(rb, space).each())[:2]]
                problems += ["%s: %s against %s near %s" % (metal, a, b, p * layout.dbu) for p in places]
problems += ["%s has %d fingers not drawn" % (key, left) for key, left in sorted(undrawn.items()) if left]
for problem in problems:
    print("layout check:", problem)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f x %.1f um" % (OUT, 2 * edge, top.dbbox().height()))
if problems:
    raise SystemExit(1)
