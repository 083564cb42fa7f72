import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "settling.py"

spec = importlib.util.spec_from_file_location("settling", SCRIPT)
settling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settling)

# Linear interpolation of a 0.2 ns grid sits well inside this
TOLERANCE_NS = 0.01


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=30)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def measure(name):
    steps = settling.measure(settling.read_record(CASES / name))
    return max(step[0] for step in steps) * 1e9, max(step[1] for step in steps) * 1e3


# Known answers

def test_rc_step_settles_in_tau_ln_1000():
    settle, common = measure("rc_tau2.dat")
    assert settle == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)
    assert common == pytest.approx(20, abs=0.01)


def test_band_is_relative_to_the_final_value():
    settle, _ = measure("rc_full_swing.dat")
    assert settle == pytest.approx(2 * math.log(2000), abs=TOLERANCE_NS)


def test_final_value_is_taken_before_the_falling_edge():
    settle, _ = measure("kick_at_fall.dat")
    assert settle == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)


@pytest.mark.parametrize("name", ["slow_first.dat", "slow_second.dat"])
def test_worse_step_is_taken_in_either_order(name):
    settle, common = measure(name)
    assert settle == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)
    assert common == pytest.approx(20, abs=0.01)


def test_script_prints_figures():
    done = run(CASES / "rc_tau2.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_ns"] == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)
    assert found["cm_error_mv"] == pytest.approx(20, abs=0.01)


def test_script_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "rc_tau2.dat", tmp_path / settling.DATA_NAME)
    done = run(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_ns"] == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)


# Records that must be refused

@pytest.mark.parametrize("name, says", [
    ("falling_edge.dat", "no rising CK2 edge"),
    ("late_edge.dat", "began before the edge"),
    ("wrong_sign.dat", "wrong sign"),
    ("never_settles.dat", "never settles"),
    ("garbled.dat", "garbled"),
    ("truncated_line.dat", "truncated"),
    ("truncated_record.dat", "truncated"),
])
def test_bad_record_is_refused(name, says):
    with pytest.raises(settling.MeasureError, match=says):
        measure(name)


@pytest.mark.parametrize("path, says", [
    (CASES / "absent.dat", "no data file"),
    (CASES / "garbled.dat", "garbled"),
    (CASES / "truncated_line.dat", "truncated"),
])
def test_script_fails_clearly(path, says):
    done = run(path)
    assert done.returncode != 0
    assert "error" in done.stderr and says in done.stderr
    assert "settle_ns" not in done.stdout


def test_script_without_data_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = run(env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# Two front ends, one copy of the stage each

@pytest.mark.parametrize("name, slower", [("boot_slower.dat", "boot"), ("gate_slower.dat", "gate")])
def test_worse_front_end_is_taken_in_either_order(name, slower):
    settle, common = measure(name)
    assert settle == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)
    assert common == pytest.approx(20, abs=0.01)

    done = run(CASES / name)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    faster = "gate" if slower == "boot" else "boot"
    assert found[f"settle_{slower}_ns"] == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)
    assert found[f"settle_{faster}_ns"] == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)
    assert found[f"cm_error_{slower}_mv"] == pytest.approx(12, abs=0.01)
    assert found[f"cm_error_{faster}_mv"] == pytest.approx(20, abs=0.01)
    assert found["settle_ns"] == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)
    assert found["cm_error_mv"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("name, lower", [("offset_boot.dat", "gate"), ("offset_gate.dat", "boot")])
def test_common_mode_error_counts_the_settled_offset(name, lower):
    done = run(CASES / name)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    higher = "gate" if lower == "boot" else "boot"
    assert found[f"cm_error_{higher}_mv"] == pytest.approx(20, abs=0.01)
    assert found[f"cm_error_{lower}_mv"] == pytest.approx(16, abs=0.01)
    assert found[f"cm_settled_{higher}_mv"] == pytest.approx(8, abs=0.01)
    assert found[f"cm_settled_{lower}_mv"] == pytest.approx(-5, abs=0.01)
    assert found["cm_error_mv"] == pytest.approx(20, abs=0.01)


def test_common_mode_parts_keep_their_sign_and_larger_step():
    done = run(CASES / "cm_parts.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = {"boot": (2, 15, 12, -3, 17), "gate": (-4, -17, -9, 1, 21)}
    for end, (phase1, edge, bump, settled, error) in expected.items():
        assert found[f"cm_phase1_{end}_mv"] == pytest.approx(phase1, abs=0.01)
        assert found[f"cm_edge_{end}_mv"] == pytest.approx(edge, abs=0.01)
        assert found[f"cm_bump_{end}_mv"] == pytest.approx(bump, abs=0.01)
        assert found[f"cm_settled_{end}_mv"] == pytest.approx(settled, abs=0.01)
        assert found[f"cm_error_{end}_mv"] == pytest.approx(error, abs=0.01)
    assert found["cm_error_mv"] == pytest.approx(21, abs=0.01)


# The ADC capacitors, which the ADC samples, count as well as the outputs

def test_slower_adc_capacitors_set_the_settling_time():
    done = run(CASES / "adc_slower.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_gate_ns"] == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)
    assert found["settle_boot_ns"] == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)
    assert found["settle_ns"] == pytest.approx(2.5 * math.log(1000), abs=TOLERANCE_NS)


def test_faster_adc_capacitors_leave_the_outputs_time():
    steps = settling.measure(settling.read_record(CASES / "adc_faster.dat"))
    boot = [step for step in steps if step.front_end == "boot"]
    assert all(step.adc_settle * 1e9 == pytest.approx(1.5 * math.log(1000), abs=TOLERANCE_NS) for step in boot)
    assert all(step.settle * 1e9 == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS) for step in boot)


@pytest.mark.parametrize("name, front_end, node", [("fold_gate_fn.dat", "gate", "fn"), ("fold_boot_fp.dat", "boot", "fp")])
def test_least_folding_node_in_either_copy(name, front_end, node):
    voltage, end, where, _ = settling.fold_minimum(settling.read_record(CASES / name))
    assert voltage == pytest.approx(0.21, abs=1e-6)
    assert (end, where) == (front_end, node)

    done = run(CASES / name)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["fold_min_v"] == pytest.approx(0.21, abs=1e-4)


def test_folding_dip_outside_the_steps_is_not_counted():
    voltage, _, _, _ = settling.fold_minimum(settling.read_record(CASES / "rc_tau2.dat"))
    assert voltage == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("name, says", [
    ("no_gate.dat", "missing or repeated: ck2_gate"),
    ("no_fold.dat", "missing or repeated: fn_gate"),
    ("wrong_sign.dat", "boot: step 1"),
    ("late_edge.dat", "gate: step 1"),
    ("never_settles.dat", "gate: step 2"),
    ("no_adc.dat", "missing or repeated: adcn_boot"),
    ("adc_never_settles.dat", "ADC capacitors: the output never settles"),
])
def test_fault_in_one_front_end_is_refused(name, says):
    with pytest.raises(settling.MeasureError, match=says):
        measure(name)
    done = run(CASES / name)
    assert done.returncode != 0
    assert says in done.stderr
    assert "cm_error_mv" not in done.stdout and "fold_min_v" not in done.stdout


# Other benches name their copies and steps

def test_copies_and_steps_given_on_the_command_line():
    done = run(CASES / "rc_tau2.dat", "--front-ends", "gate", "--steps", "+1,-1")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_gate_ns"] == pytest.approx(2 * math.log(1000), abs=TOLERANCE_NS)
    assert "settle_boot_ns" not in found

    done = run(CASES / "rc_tau2.dat", "--front-ends", "gate", "--steps", "+1")
    assert done.returncode != 0
    assert "expected 1 held phase-2 steps, found 2" in done.stderr

    done = run(CASES / "rc_tau2.dat", "--front-ends", "gate376")
    assert done.returncode != 0
    assert "missing or repeated: ck2_gate376" in done.stderr
