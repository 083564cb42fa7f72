#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a GDS: the latch-up tie distance (LU.b) and the wide-metal spacing."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of an N+ area outside an NWell within this distance of a substrate tie
TIE_REACH_UM = 20.0

# The disk that grows the ties has this many corners on its circle. Its sides cut
# inside the circle by at most 0.025 um at 20 um, so the check errs on the strict side.
DISK_CORNERS = 64


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


# Beside a line wider than width_um, over a parallel run above run_um
SPACING_RULES = (
    SpacingRule("Metal1 wide", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingRule("Metal2-5 wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingRule("Metal1-5 10 um", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpacingRule("TopMetal2 wide", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius, dbu):
    points = []
    for corner in range(DISK_CORNERS):
        angle = 2 * math.pi * corner / DISK_CORNERS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


# LU.b

def tie_areas(layout, top):
    """N+ areas outside an NWell, and the substrate ties (contacted P+ Activ outside an NWell)."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    outside = activ - nwell
    nplus = outside - psd - region(layout, top, NSD_BLOCK)
    ties = (outside & psd).interacting(region(layout, top, CONT))
    return nplus, ties


def untied(nplus, ties, reach_um, dbu):
    """The parts of the N+ areas farther than reach_um from every tie."""
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(reach_um, dbu)).merged()
    return nplus - reach


def worst_tie_distance(nplus, ties, dbu, step_um=0.05):
    """The largest distance from a point of the N+ areas to its nearest tie, to within step_um."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, TIE_REACH_UM
    while not untied(nplus, ties, high, dbu).is_empty():
        low, high = high, 2 * high
    while high - low > step_um:
        middle = (low + high) / 2
        if untied(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


# Wide-metal spacing

def wide_parts(metal, width_um, dbu):
    """The parts of the metal wider than width_um, as opening by half the width leaves them."""
    half = round(width_um / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def on_wide(edge, wide):
    """Whether the middle of an edge bounds a wide part. The points 2 dbu either side of it are
    tested, since one of them lies in the space and the other in the metal."""
    middle_x, middle_y = (edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2
    length = max(edge.length(), 1)
    shift_x, shift_y = round(2 * edge.dy() / length), round(-2 * edge.dx() / length)
    probes = db.Region()
    for sign in (1, -1):
        x, y = middle_x + sign * shift_x, middle_y + sign * shift_y
        probes.insert(db.Box(x, y, x + 1, y + 1))
    return not probes.interacting(wide).is_empty()


def spacing_errors(metal, rule, dbu):
    """Spaces and notches under the rule's space with a parallel run above its run, where one side is a wide part."""
    wide = wide_parts(metal, rule.width_um, dbu)
    if wide.is_empty():
        return []
    close = metal.space_check(round(rule.space_um / dbu), False, db.Metrics.Euclidian, None,
                              round(rule.run_um / dbu) + 1, None)
    return [pair for pair in close.each() if on_wide(pair.first, wide) or on_wide(pair.second, wide)]


@dataclass
class Finding:
    rule: str
    count: int
    value: float
    figure: str
    places: list


def measure(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    findings = []

    nplus, ties = tie_areas(layout, top)
    far = untied(nplus, ties, TIE_REACH_UM, dbu)
    distance = worst_tie_distance(nplus, ties, dbu)
    places = [f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})"
              for box in (polygon.bbox() for polygon in far.each())]
    findings.append(Finding("LU.b", far.count(), distance, f"worst N+ to tie {distance:.2f} um (at most {TIE_REACH_UM:g})",
                            places))

    for rule in SPACING_RULES:
        count, narrowest, places = 0, math.inf, []
        for name in rule.layers:
            metal = region(layout, top, METALS[name])
            for pair in spacing_errors(metal, rule, dbu):
                count += 1
                narrowest = min(narrowest, pair.distance() * dbu)
                box = pair.bbox()
                places.append(f"{name} ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
        figure = f"narrowest {narrowest:.3f} um" if count else "none closer"
        findings.append(Finding(rule.name, count, narrowest, f"{figure} (at least {rule.space_um:g} um)", places))
    return findings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    path = parser.parse_args().gds
    try:
        findings = measure(path)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = 0
    for finding in findings:
        verdict = "met" if finding.count == 0 else f"VIOLATED in {finding.count} places"
        print(f"{finding.rule}: {verdict}, {finding.figure}")
        for place in finding.places[:10]:
            print(f"    at {place}")
        failed += finding.count > 0
    print(f"{path}: {'rules met' if not failed else f'{failed} rules violated'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
