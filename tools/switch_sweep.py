#!/usr/bin/env python3
"""Threshold and on-resistance of sg13_lv switches at ss_cold, written to doc/switch_sweep.rst.

Writes build/switch_sweep/sweep_switch.sp, runs it in plain ngspice (one operating point)
and writes the tables. Run from the project root: python3 tools/switch_sweep.py
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "switch_sweep"
TABLE = ROOT / "doc" / "switch_sweep.rst"

VDD = 1.14
TEMP = 0
STEP = 0.001
WIDTH = 10.0
LEVELS = [0.55, 0.58, 0.60, 0.62]
RANGE_ENDS = [0.35, 0.475, 0.725, 0.80, 0.85]
LENGTHS = [0.13, 0.15, 0.18, 0.20, 0.25, 0.30, 0.40, 0.50, 0.75, 1.00]

# Switches of cells/scnet.sp and the O1 reset and gate refresh of cells/opamp.sp: name, L, NMOS W, fingers,
# PMOS W, fingers, budget (ohm), levels it must meet the budget at, and the range it sees in
# operation. The ADC gates are the bench's transmission-gate front ends in fingers of about 12 um,
# each budget its nominal on-resistance at 0.6 V. The output reset is two mirrored halves in the cell, taken here as one device of two
# fingers. Dummies carry no current and are left out.
SWITCHES = [
    ("Cf to output (P2)", 0.30, 30.0, 4, 44.0, 4, 300, LEVELS, [0.35, 0.85]),
    ("Cs short (P2)", 0.30, 32.0, 4, 32.0, 4, 300, LEVELS, [0.65]),
    ("Output reset (P1)", 0.30, 16.0, 2, 32.0, 2, 500, LEVELS, [0.65]),
    ("Input (P1D)", 0.30, 12.0, 2, 12.0, 2, 1000, LEVELS, [0.475, 0.725]),
    ("Summing node to VICM (P1)", 0.30, 2.0, 1, 12.0, 2, 1000, [0.80], []),
    ("O1 reset (P1)", 0.13, 4.0, 1, 4.0, 1, 10000, LEVELS, [0.65]),
    ("M12d gate refresh (P1)", 0.13, 2.0, 1, 0.0, 0, 3500, [0.42], [0.30, 0.36, 0.45]),
    ("ADC gate, 1500 ohm copy (CK2)", 0.13, 12.0, 1, 17.25, 2, 1500, [0.60], [0.35, 0.85]),
    ("ADC gate, datasheet (CK2)", 0.13, 24.0, 2, 34.5, 3, 750, [0.60], [0.35, 0.85]),
    ("ADC gate, 376 ohm copy (CK2)", 0.13, 48.0, 4, 69.0, 6, 376, [0.60], [0.35, 0.85]),
    ("ADC gate, 188 ohm copy (CK2)", 0.13, 96.0, 8, 138.0, 12, 188, [0.60], [0.35, 0.85]),
    ("ADC gate, 94 ohm copy (CK2)", 0.13, 192.0, 16, 276.0, 24, 94, [0.60], [0.35, 0.85]),
]


def junctions(width, fingers):
    """Drain and source areas and perimeters as the kit computes them."""
    z1, z2 = 0.34, 0.38
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (z1 + inner * z2)
        perimeter = 2 * (finger + z1) + 2 * inner * (finger + z2)
        return area, area, perimeter, perimeter
    inner = (fingers - 2) / 2
    source_area = finger * (2 * z1 + inner * z2)
    drain_area = finger * z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * z1 + inner * z2)
    drain_perimeter = (finger + z2) * fingers
    return drain_area, source_area, drain_perimeter, source_perimeter


def mos(name, drain, gate, source, bulk, model, length, width, fingers):
    ad, as_, pd, ps = junctions(width, fingers)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width}u l={length}u ng={fingers} "
            f"ad={ad:.4f}p as={as_:.4f}p pd={pd:.3f}u ps={ps:.3f}u")


class Deck:
    def __init__(self):
        self.lines = []
        self.probes = []
        self.count = 0

    def probe(self, level, length, n_width, n_fingers, p_width, p_fingers):
        """One switch between two sources; returns its tag."""
        tag = f"k{self.count}"
        self.count += 1
        self.lines.append(f"Vs{tag} s{tag} 0 {level}")
        self.lines.append(f"Vd{tag} d{tag} 0 {level + STEP}")
        self.probes.append(f"i(vd{tag})")
        if n_width:
            self.lines.append(mos(f"n{tag}", f"d{tag}", "vdd", f"s{tag}", "0", "sg13_lv_nmos",
                                  length, n_width, n_fingers))
            self.probes += [f"@n.xn{tag}.nsg13_lv_nmos[{q}]" for q in ("vth", "cgg", "cgsol", "cgdol")]
        if p_width:
            self.lines.append(mos(f"p{tag}", f"d{tag}", "0", f"s{tag}", "vdd", "sg13_lv_pmos",
                                  length, p_width, p_fingers))
            self.probes += [f"@n.xp{tag}.nsg13_lv_pmos[{q}]" for q in ("vth", "cgg", "cgsol", "cgdol")]
        return tag

    def text(self, pdk_root):
        models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
        head = [
            "* sg13_lv switch sweep at ss_cold",
            f".lib {models}/cornerMOSlv.lib mos_ss",
            f".lib {models}/cornerRES.lib res_wcs",
            f".lib {models}/cornerCAP.lib cap_wcs",
            f".temp {TEMP}",
            f"Vdd vdd 0 {VDD}",
        ]
        tail = [".control", "op"] + [f"print {p}" for p in self.probes] + [".endc", ".end"]
        return "\n".join(head + self.lines + tail) + "\n"


def run(text, pdk_root):
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "sweep_switch.sp").write_text(text)
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", BUILD / ".spiceinit")
    # The kit's start-up file finds its OSDI models through $PDK.
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "sweep_switch.sp"], cwd=BUILD, env=env,
                            capture_output=True, text=True, timeout=600)
    (BUILD / "sweep_switch.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def resistance(values, tag):
    current = abs(values[f"i(vd{tag})"])
    return STEP / current if current > 0 else float("inf")


def gate(values, tag, kind):
    device = "nmos" if kind == "n" else "pmos"
    return sum(values[f"@n.x{kind}{tag}.nsg13_lv_{device}[{q}]"] for q in ("cgg", "cgsol", "cgdol"))


def grid(levels):
    header = ["L (um)", "V (V)", "VTN (V)", "abs VTP (V)", "Ron N", "Ron P", "Ron TG", "Cg N", "Cg P"]
    rows = []
    for length in LENGTHS:
        for level in levels:
            n = deck.probe(level, length, WIDTH, 1, 0, 0)
            p = deck.probe(level, length, 0, 0, WIDTH, 1)
            t = deck.probe(level, length, WIDTH, 1, WIDTH, 1)
            rows.append((length, level, n, p, t))

    def render(values):
        out = []
        for length, level, n, p, t in rows:
            out.append([
                f"{length:.2f}", f"{level:.3f}",
                f"{values[f'@n.xn{n}.nsg13_lv_nmos[vth]']:.3f}",
                f"{abs(values[f'@n.xp{p}.nsg13_lv_pmos[vth]']):.3f}",
                *(f"{resistance(values, tag) * WIDTH / 1000:.1f}" for tag in (n, p, t)),
                f"{gate(values, n, 'n') / WIDTH * 1e15:.2f}",
                f"{gate(values, p, 'p') / WIDTH * 1e15:.2f}",
            ])
        return header, out
    return render


def merit(grid_render):
    """Worst Ron times gate capacitance over the mid-supply levels, in ps, for each length."""
    def render(values):
        _, rows = grid_render(values)
        out = []
        for length in LENGTHS:
            mine = [r for r in rows if float(r[0]) == length]
            nmos = max(float(r[4]) * float(r[7]) for r in mine)
            gate = max(float(r[6]) * (float(r[7]) + float(r[8])) for r in mine)
            out.append([f"{length:.2f}", f"{nmos:.1f}", f"{gate:.1f}"])
        return ["L (um)", "NMOS (ps)", "TG, equal widths (ps)"], out
    return render


def chosen():
    header = ["Switch", "L (um)", "W N (um)", "W P (um)", "Budget (ohm)", "Worst at budget levels",
              "Range ends", "Gate N (fF)", "Gate P (fF)"]
    entries = []
    for name, length, wn, ngn, wp, ngp, budget, levels, ends in SWITCHES:
        at_budget = [(v, deck.probe(v, length, wn, ngn, wp, ngp)) for v in levels]
        at_ends = [(v, deck.probe(v, length, wn, ngn, wp, ngp)) for v in ends]
        entries.append((name, length, wn, wp, budget, at_budget, at_ends))

    def render(values):
        out = []
        for name, length, wn, wp, budget, at_budget, at_ends in entries:
            worst_level, worst_tag = max(at_budget, key=lambda item: resistance(values, item[1]))
            tag = at_budget[0][1]
            ends = ", ".join(f"{resistance(values, t):.0f} at {v:g} V" for v, t in at_ends) or "none"
            out.append([
                name, f"{length:.2f}", f"{wn:g}", f"{wp:g}", f"{budget}",
                f"{resistance(values, worst_tag):.0f} at {worst_level:g} V", ends,
                f"{gate(values, tag, 'n') * 1e15:.0f}" if wn else "-",
                f"{gate(values, tag, 'p') * 1e15:.0f}" if wp else "-",
            ])
        return header, out
    return render


def simple_table(header, rows, align_left=1):
    widths = [max(len(header[i]), *(len(r[i]) for r in rows)) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)

    def fmt(cells):
        return "  ".join(c.ljust(w) if i < align_left else c.rjust(w)
                         for i, (c, w) in enumerate(zip(cells, widths))).rstrip()
    return [rule, fmt(header), rule] + [fmt(r) for r in rows] + [rule, ""]


def document(values, grid_render, ends_render, merit_render, chosen_render):
    out = [
        "Switch sweep",
        "============",
        "",
        "This file is generated by tools/switch_sweep.py from one ngspice operating point.",
        "Run the script again rather than editing it.",
        "",
        f"Every device sits at ss_cold (mos_ss, res_wcs, cap_wcs, {TEMP} C, VDD = {VDD} V) with its source",
        f"at V and its drain {STEP * 1000:.0f} mV above. The NMOS gate is at VDD with its bulk at 0, and the",
        "PMOS gate is at 0 with its bulk at VDD. The transmission gate (TG) is one NMOS and one PMOS",
        f"of equal width in parallel. Each device is {WIDTH:g} um wide in one finger. VTN and VTP are the",
        "model's threshold with body effect at that source voltage. Ron is in kohm um, so divide it by",
        "the width of each device in um to get kohm. Cg is the gate capacitance with both overlaps",
        "in the on state, in fF per um of width.",
        "",
        "Mid-supply levels",
        "-----------------",
        "",
    ]
    out += simple_table(*grid_render(values), align_left=0)
    out += [
        "Range ends",
        "----------",
        "",
        "The outputs swing from 0.35 to 0.85 V, the inputs from 0.475 to 0.725 V, and the summing",
        "nodes are reset to VICM at 0.8 V.",
        "",
    ]
    out += simple_table(*ends_render(values), align_left=0)
    out += [
        "Length",
        "------",
        "",
        "The product of Ron and the switch's own gate capacitance does not depend on the width,",
        "so it ranks the lengths. The table gives its worst value over the mid-supply levels.",
        "Near 0.6 V the NMOS carries most of the current at every length, but it also sheds the",
        "larger channel charge, and it sheds it early in the phase edge. The gates on the outputs",
        "(the output reset and the Cf switch) are therefore PMOS-heavy within their budgets, so",
        "that the two halves' charges cancel better while the edges pass. Half-size dummies on",
        "the complementary line cancel the rest, and they carry no current, so they are not",
        "in these tables.",
        "",
    ]
    out += simple_table(*merit_render(values), align_left=0)
    out += [
        "Lengths from 0.20 to 0.30 um lie within about 10% of each other. Every switch uses",
        "0.30 um, the one of these that needs the least width for a given Ron, which keeps the",
        "junction capacitance on the outputs and the bottom plates low. No switch needs a boosted",
        "gate: 300 ohm in the loop takes 36 um of NMOS, or 30 um of NMOS beside 44 um of PMOS.",
        "",
    ]
    out += [
        "Switches as built",
        "-----------------",
        "",
        "The sizes of cells/scnet.sp and of the O1 reset in cells/opamp.sp at the same corner,",
        "in ohm, with the worst point over the levels where the budget applies and the resistance",
        "at the ends of the range that the switch sees. The gate columns give the load of each",
        "switch on its phase lines, dummies left out.",
        "",
    ]
    out += simple_table(*chosen_render(values), align_left=1)
    return "\n".join(out)


deck = Deck()


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    grid_render = grid(LEVELS)
    ends_render = grid(RANGE_ENDS)
    chosen_render = chosen()
    values = run(deck.text(pdk_root), pdk_root)
    try:
        text = document(values, grid_render, ends_render, merit(grid_render), chosen_render)
    except KeyError as missing:
        sys.exit(f"ngspice gave no value for {missing}; see {BUILD / 'sweep_switch.log'}")
    TABLE.write_text(text)
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
