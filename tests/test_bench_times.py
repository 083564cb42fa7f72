import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "bench_times.py"
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402

KNOWN_TABLE = """\
========================  ==  ======  ==============  =====
Bench                     tt  ss_hot  Samples (runs)  Total
========================  ==  ======  ==============  =====
offset                                98 (2)          98
loopgain, fault short_rz  95                          95
noise                     2   3                       6
========================  ==  ======  ==============  =====
All benches               97  3       98 (2)          199
========================  ==  ======  ==============  =====
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, timeout=30)


# Known answers

def test_known_run_gives_its_table():
    done = run(CASES / "bench_times")
    assert done.returncode == 0, done.stderr
    assert done.stdout == KNOWN_TABLE


def test_samples_are_summed_apart_from_the_corners():
    nominal, samples = bench_times.collect(CASES / "bench_times")
    assert nominal["noise"] == {"tt": 2.204, "ss_hot": 3.482}
    assert samples["offset"] == [2, pytest.approx(98.034)]
    assert "offset" not in nominal


def run_folder_with_log(tmp_path, bench, shift):
    """A run folder whose run.log has no elapsed line and was last changed shift seconds after its creation."""
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text("Note: Simulation executed from .control section\n")
    created, _ = bench_times.file_times([log])[log]
    os.utime(log, (created + shift, created + shift))
    return folder


def test_log_without_elapsed_line_is_timed_by_its_files(tmp_path):
    folder = run_folder_with_log(tmp_path, "settling", 300.4)
    assert bench_times.run_seconds(folder) == pytest.approx(300.4, abs=1e-3)


# Broken inputs

def test_garbled_elapsed_time_fails():
    done = run(CASES / "bench_times_garbled")
    assert done.returncode == 1
    assert "3.1.4" in done.stderr
    assert done.stdout == ""


def test_missing_run_folder_fails(tmp_path):
    done = run(tmp_path / "nothing_here")
    assert done.returncode == 1
    assert "no run folder" in done.stderr


def test_run_folder_without_log_fails(tmp_path):
    (tmp_path / "spec" / "offset" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError, match="no run.log or command.log"):
        bench_times.collect(tmp_path)


def test_copied_log_fails(tmp_path):
    folder = run_folder_with_log(tmp_path, "cmstep", -60)
    with pytest.raises(TimesError, match="is a copy"):
        bench_times.run_seconds(folder)
