import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

# A line driven by line_drive and a keeper inverter, and a plain wire between two gates
SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "phasegen")
 (DIVIDER /)
 (VOLTAGE 1.080::1.080)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "phasegen")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT line_drive/Y P1 (0.0190::0.0191) (0.0180::0.0190))
    (INTERCONNECT p1_keeper\\/to_line/Y P1 (0.0079::0.0079) (0.0079::0.0079))
    (INTERCONNECT p1_gate/Y line_drive/A (0.0015::0.0020) (0.0014::0.0016))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_16")
  (INSTANCE line_drive)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1087::0.1120) (0.0965::0.1001))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_2")
  (INSTANCE p1_gate)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.2330::0.2344) (0.1472::0.1525))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE hold\\[0\\]\\$_DFF_PN0_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2649::0.2700) (0.2629::0.2650))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.1784::0.1784))
    (HOLD (posedge D) (posedge CLK) (-0.0875::-0.0875))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_4")
  (INSTANCE p1_keeper\\/to_line)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1071::0.1349) (0.0997::0.1344))
   )
  )
 )
)
"""

CELLS = {
    "line_drive": "sg13g2_inv_16",
    "p1_gate": "sg13g2_nor2_2",
    "hold[0]$_DFF_PN0_": "sg13g2_dfrbpq_1",
    "p1_keeper/to_line": logic_bench.KEEPER_CELL,
    "tie": "sg13g2_tiehi",
}


def routed(tmp_path, text=SDF, corner="slow", cells=CELLS):
    source = tmp_path / "flow.sdf"
    source.write_text(text)
    target = tmp_path / "bench.sdf"
    logic_bench.sdf_for_routed(source, target, corner, cells)
    return target.read_text()


# Delays and what is left out

def test_slow_corner_takes_late_values(tmp_path):
    text = routed(tmp_path)
    assert "(IOPATH A Y (0.2344) (0.1525))" in text
    assert "(INTERCONNECT p1_gate/Y line_drive/A (0.0020) (0.0016))" in text
    assert "::" not in text and "VOLTAGE" not in text


def test_fast_corner_takes_early_values(tmp_path):
    text = routed(tmp_path, corner="fast")
    assert "(IOPATH A Y (0.2330) (0.1472))" in text
    assert "(INTERCONNECT p1_gate/Y line_drive/A (0.0015) (0.0014))" in text


def test_keeper_and_its_line_are_left_out(tmp_path):
    text = routed(tmp_path)
    assert "p1_keeper" not in text
    assert "INTERCONNECT line_drive/Y" not in text
    assert "(INSTANCE line_drive)" in text


def test_timing_checks_are_left_out(tmp_path):
    text = routed(tmp_path)
    assert "TIMINGCHECK" not in text and "SETUP" not in text
    assert "(IOPATH CLK Q (0.2700) (0.2650))" in text
    assert text.count("(") == text.count(")")


# Inputs that must fail

def test_cell_without_delays_fails(tmp_path):
    cells = dict(CELLS, p2_gate="sg13g2_nor2_2")
    with pytest.raises(BenchError, match="p2_gate"):
        routed(tmp_path, cells=cells)


def test_delays_for_an_unknown_cell_fail(tmp_path):
    cells = {name: cell for name, cell in CELLS.items() if name != "p1_gate"}
    with pytest.raises(BenchError, match="p1_gate"):
        routed(tmp_path, cells=cells)


def test_two_drivers_without_a_keeper_fail(tmp_path):
    cells = dict(CELLS)
    cells["p1_keeper/to_line"] = "sg13g2_inv_4"
    with pytest.raises(BenchError, match="no keeper"):
        routed(tmp_path, cells=cells)


def test_cut_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cut short"):
        routed(tmp_path, text=SDF[: len(SDF) // 2])


def test_file_without_delays_fails(tmp_path):
    with pytest.raises(BenchError, match="no delay"):
        routed(tmp_path, text='(DELAYFILE\n (SDFVERSION "3.0")\n)\n')
