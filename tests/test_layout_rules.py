import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def draw(path, shapes):
    """shapes: (layer, left, bottom, right, top) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, top_edge in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def findings(path):
    return {finding.rule: finding for finding in rules.measure(path)}


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


# LU.b

def transistor(left, length=2.0):
    """An N+ area outside any well"""
    return (rules.ACTIV, left, 0, left + length, 1)


def tie(left):
    """A contacted P+ tap"""
    return [(rules.ACTIV, left, 0, left + 0.5, 0.5), (rules.PSD, left - 0.1, -0.1, left + 0.6, 0.6),
            (rules.CONT, left + 0.17, 0.17, left + 0.33, 0.33)]


@pytest.mark.parametrize("gap, met", [(19.5, True), (20.5, False)])
def test_tie_reach_both_sides_of_the_limit(tmp_path, gap, met):
    # The far end of the N+ area lies gap + 2 um from the tie's right edge
    path = draw(tmp_path / "lu.gds", tie(0) + [transistor(0.5 + gap - 2)])
    found = findings(path)["LU.b"]
    assert (found.count == 0) is met


def test_tie_distance_is_measured_to_the_farthest_part(tmp_path):
    # A 30 um N+ strip that starts right beside the tie: its near end is in reach, its far end is not
    path = draw(tmp_path / "strip.gds", tie(0) + [transistor(1.0, 30.0)])
    found = findings(path)["LU.b"]
    assert found.count == 1
    assert found.value == pytest.approx(30.5, abs=0.1)


def test_worst_distance_is_known(tmp_path):
    path = draw(tmp_path / "known.gds", tie(0) + [transistor(10.5, 2.0)])
    nplus, ties = rules.tie_areas(*rules.read_layout(path))
    assert rules.worst_tie_distance(nplus, ties, 0.001) == pytest.approx(12.0, abs=0.1)


def test_nplus_inside_an_nwell_needs_no_tie(tmp_path):
    path = draw(tmp_path / "well.gds", tie(0) + [transistor(40.0), (rules.NWELL, 39.0, -1.0, 43.0, 2.0)])
    assert findings(path)["LU.b"].count == 0


def test_uncontacted_tap_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0) if shape[0] != rules.CONT] + [transistor(3.0)]
    assert findings(draw(tmp_path / "bare.gds", shapes))["LU.b"].count == 1


def test_tie_removed_fails(tmp_path):
    path = draw(tmp_path / "none.gds", [transistor(0.0)])
    result = run(path)
    assert result.returncode == 1
    assert "LU.b: VIOLATED" in result.stdout


# Wide-metal spacing

CASES = [
    # rule, layer, wide width, space, run, thin width, violated
    ("Metal1 wide", rules.METALS["Metal1"], 0.5, 0.20, 2.0, 0.16, True),
    ("Metal1 wide", rules.METALS["Metal1"], 0.5, 0.22, 2.0, 0.16, False),
    ("Metal1 wide", rules.METALS["Metal1"], 0.5, 0.20, 0.9, 0.16, False),
    ("Metal1 wide", rules.METALS["Metal1"], 0.3, 0.20, 2.0, 0.16, False),
    ("Metal2-5 wide", rules.METALS["Metal2"], 0.5, 0.22, 2.0, 0.2, True),
    ("Metal2-5 wide", rules.METALS["Metal5"], 0.5, 0.22, 2.0, 0.2, True),
    ("Metal2-5 wide", rules.METALS["Metal3"], 0.5, 0.24, 2.0, 0.2, False),
    ("Metal2-5 wide", rules.METALS["Metal4"], 0.39, 0.22, 2.0, 0.2, False),
    ("Metal1-5 10 um", rules.METALS["Metal2"], 10.5, 0.5, 12.0, 0.2, True),
    ("Metal1-5 10 um", rules.METALS["Metal1"], 10.5, 0.6, 12.0, 0.2, False),
    ("Metal1-5 10 um", rules.METALS["Metal4"], 10.5, 0.5, 9.5, 0.2, False),
    ("TopMetal2 wide", rules.METALS["TopMetal2"], 6.0, 4.0, 60.0, 2.0, True),
    ("TopMetal2 wide", rules.METALS["TopMetal2"], 6.0, 5.0, 60.0, 2.0, False),
    ("TopMetal2 wide", rules.METALS["TopMetal2"], 6.0, 4.0, 40.0, 2.0, False),
    ("TopMetal2 wide", rules.METALS["TopMetal2"], 5.0, 4.0, 60.0, 2.0, False),
]


@pytest.mark.parametrize("rule, layer, width, space, run_um, thin, violated", CASES)
def test_wide_spacing_both_sides_of_each_limit(tmp_path, rule, layer, width, space, run_um, thin, violated):
    # The wide line is 20 um long, so runs above that need a longer one
    length = max(20.0, run_um + 2)
    shapes = [(layer, 0, 0, width, length), (layer, width + space, 1.0, width + space + thin, 1.0 + run_um)]
    found = findings(draw(tmp_path / "metal.gds", shapes))[rule]
    assert (found.count > 0) is violated
    if violated:
        assert found.value == pytest.approx(space, abs=1e-3)


def test_notch_in_one_wide_shape_counts(tmp_path):
    layer = rules.METALS["Metal1"]
    shapes = [(layer, 0, 0, 0.5, 5.0), (layer, 0.7, 0, 1.2, 5.0), (layer, 0, 0, 1.2, 0.5)]
    assert findings(draw(tmp_path / "notch.gds", shapes))["Metal1 wide"].count > 0


def test_thin_branch_of_a_wide_line_is_not_wide(tmp_path):
    # A 0.16 um stub leaves a 0.5 um bus, with a thin line 0.2 um beside the stub over 3 um
    layer = rules.METALS["Metal1"]
    shapes = [(layer, 0, 0, 0.5, 10.0), (layer, 0.5, 5.0, 5.0, 5.16), (layer, 1.0, 5.36, 4.0, 5.52)]
    assert findings(draw(tmp_path / "stub.gds", shapes))["Metal1 wide"].count == 0


def test_clean_layout_passes(tmp_path):
    layer = rules.METALS["Metal2"]
    shapes = tie(0) + [transistor(2.0), (layer, 0, 0, 1.0, 20.0), (layer, 1.3, 0, 1.5, 20.0)]
    result = run(draw(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().endswith("rules met")


# Inputs that cannot be measured

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is no stream file")
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode == 2
