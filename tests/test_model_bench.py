import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


# Printed figures

def test_known_deck_output_is_read():
    text = (CASES / "model_smallsignal.log").read_text()
    values = model_bench.printed(text, ["cm_error_v", "noise_phase2_v"], "case")
    assert values == {"cm_error_v": -0.00213871, "noise_phase2_v": 0.00033888}


def test_failed_noise_run_is_an_error():
    text = (CASES / "model_noise_failed.log").read_text()
    assert model_bench.ERROR_LINE.search(text)
    with pytest.raises(BenchError, match="noise_phase2_v"):
        model_bench.printed(text, ["noise_phase2_v"], "case")


def test_missing_figure_is_an_error():
    text = (CASES / "model_smallsignal.log").read_text()
    with pytest.raises(BenchError, match="noise_phase1_v"):
        model_bench.printed(text, ["noise_phase1_v"], "case")


def test_failed_measure_line_is_an_error():
    assert model_bench.ERROR_LINE.search("meas tran rise_time failed!")
    assert not model_bench.ERROR_LINE.search("cm_error_v = -0.00213871")


# Second-order fit

@pytest.mark.parametrize("natural, damping", [(1.2, 0.7), (0.6, 1.5), (2.4, 0.95)])
def test_fit_recovers_a_known_step(natural, damping):
    time = np.arange(0, 20, 0.02)
    found_natural, found_damping, rms = model_bench.fit_second_order(
        time, model_bench.second_order_step(time, natural, damping))
    assert found_natural == pytest.approx(natural, rel=0.01)
    assert found_damping == pytest.approx(damping, rel=0.01)
    assert rms < 1e-3


@pytest.mark.parametrize("natural, damping, slew", [(1.3, 0.9, 0.18), (0.7, 1.4, 0.3)])
def test_large_step_fit_recovers_the_model_that_made_it(natural, damping, slew):
    count = 2000
    time = model_bench.MODEL_STEP_NS * np.arange(1, count + 1)
    made = np.array([float(value) for value in
                     model_bench.model_steps(count, np.array(natural), np.array(damping), slew, 0.5)])
    found_natural, found_damping, rms = model_bench.fit_large_step(time, made, slew, 0.5, 1.0)
    assert found_natural == pytest.approx(natural, rel=0.01)
    assert found_damping == pytest.approx(damping, rel=0.01)
    assert rms < 1e-3


def test_large_step_fit_tells_a_slower_step_apart():
    count = 2000
    time = model_bench.MODEL_STEP_NS * np.arange(1, count + 1)
    fast = np.array([float(v) for v in model_bench.model_steps(count, np.array(1.4), np.array(1.0), 0.18, 0.5)])
    slow = np.array([float(v) for v in model_bench.model_steps(count, np.array(0.7), np.array(1.0), 0.18, 0.5)])
    assert model_bench.fit_large_step(time, fast, 0.18, 0.5, 1.0)[0] == pytest.approx(1.4, rel=0.01)
    assert model_bench.fit_large_step(time, slow, 0.18, 0.5, 1.0)[0] == pytest.approx(0.7, rel=0.01)


def test_second_order_step_is_continuous_at_critical_damping():
    time = np.linspace(0, 10, 200)
    below = model_bench.second_order_step(time, 1.0, 0.999)
    at = model_bench.second_order_step(time, 1.0, 1.0)
    above = model_bench.second_order_step(time, 1.0, 1.001)
    assert np.max(np.abs(below - at)) < 1e-3
    assert np.max(np.abs(above - at)) < 1e-3


# Loop figures from a known AC sweep

def write_sweep(folder, gain, pole, beta, second_pole):
    frequency = np.geomspace(1, 10e9, 201)
    s = 1j * frequency
    open_loop = gain / (1 + s / pole)
    loop = beta * open_loop / (1 + s / second_pole)
    rows = np.column_stack([frequency, 20 * np.log10(np.abs(open_loop)), 20 * np.log10(np.abs(loop)),
                            np.degrees(np.angle(loop))])
    np.savetxt(folder / "smallsignal_ac.dat", rows, header="frequency open_db loop_db loop_deg", comments="")
    return "cm_error_v = -0.002\nnoise_phase2_v = 0.0003\ndrv_offset_mv = 0.05\n"


def test_loop_figures_of_a_two_pole_loop(tmp_path):
    gain, pole, beta, second_pole = 4000.0, 50e3, 0.4, 300e6
    text = write_sweep(tmp_path, gain, pole, beta, second_pole)
    figures = model_bench.loop_figures(tmp_path, text)

    # Crossover and margin of the same loop, solved on a fine grid
    frequency = np.geomspace(1e6, 1e9, 200001)
    loop = beta * gain / (1 + 1j * frequency / pole) / (1 + 1j * frequency / second_pole)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    margin = 180 + np.degrees(np.angle(loop[np.argmin(np.abs(np.abs(loop) - 1))]))

    assert figures["open_loop_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["feedback_factor"] == pytest.approx(beta, rel=1e-3)
    assert figures["crossover_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["common_mode_error_v"] == -0.002


def test_loop_that_never_crosses_is_an_error(tmp_path):
    text = write_sweep(tmp_path, 4000.0, 50e3, 1e-6, 300e6)
    with pytest.raises(BenchError, match="never falls through 0 dB"):
        model_bench.loop_figures(tmp_path, text)


def test_missing_and_garbled_sweeps_are_errors(tmp_path):
    with pytest.raises(BenchError, match="no data file"):
        model_bench.read_columns(tmp_path / "smallsignal_ac.dat", 4)
    (tmp_path / "smallsignal_ac.dat").write_text("frequency open_db loop_db loop_deg\n1 2 3\n" + "1 2 3 4\n" * 20)
    with pytest.raises(BenchError, match="garbled"):
        model_bench.read_columns(tmp_path / "smallsignal_ac.dat", 4)


# Settling and its comparison

def rc_record(tau_ns, sign, end_ns=60.0):
    time = np.arange(0, end_ns, 0.01) * 1e-9
    edge = 10e-9
    clock = np.where(time >= edge, 1.2, 0.0)
    rising = np.where(time >= edge, 1 - np.exp(-(time - edge) / (tau_ns * 1e-9)), 0.0)
    differential = sign * (-0.5 + rising)
    return time, 0.6 + differential / 2, 0.6 - differential / 2, clock


def test_rc_step_settles_in_tau_ln_of_its_band():
    time, outp, outn, clock = rc_record(2.0, +1)
    settle, final = model_bench.settle_of(time, outp, outn, clock, 0.6, time[-1], "case")
    # From -0.5 to +0.5 V, the error is e^(-t/tau) V against a band of 0.5 mV
    assert settle == pytest.approx(2.0 * math.log(1 / 0.5e-3), abs=0.02)
    assert final == pytest.approx(0.5, abs=1e-6)


def test_step_of_the_wrong_sign_is_an_error():
    time, outp, outn, clock = rc_record(2.0, -1)
    with pytest.raises(BenchError, match="wrong sign"):
        model_bench.settle_of(time, outp, outn, clock, 0.6, time[-1], "case")


@pytest.mark.parametrize("settles, worst", [({"icarus": 7.5, "verilator": 9.0}, "verilator"),
                                            ({"icarus": 9.0, "verilator": 7.5}, "icarus"),
                                            ({"icarus": 6.8, "verilator": 8.4}, "icarus"),
                                            ({"icarus": 8.4, "verilator": 6.8}, "verilator")])
def test_worst_simulator_in_either_order(settles, worst):
    name, error = model_bench.worst_error(settles, 8.0)
    assert name == worst
    assert error == pytest.approx(abs(settles[worst] - 8.0) / 8.0 * 100)


# SNDR

def test_sndr_of_a_tone_in_known_noise():
    count, cycles, amplitude, sigma = 4096, 2047, 0.5, 400e-6
    samples = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    samples += np.random.default_rng(7).normal(0, sigma, count) + 0.6
    sndr, found = model_bench.sndr_of(samples, cycles)
    assert sndr == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / sigma ** 2), abs=0.3)
    assert found == pytest.approx(amplitude, rel=1e-3)


def test_sndr_counts_a_harmonic_as_distortion():
    count, cycles = 4096, 1001
    index = np.arange(count)
    samples = 0.5 * np.sin(2 * np.pi * cycles * index / count) + 0.005 * np.sin(2 * np.pi * 3 * cycles * index / count)
    sndr, _ = model_bench.sndr_of(samples, cycles)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_too_short_a_record_is_an_error():
    with pytest.raises(BenchError):
        model_bench.sndr_of(np.sin(np.arange(8)), 3)


# Simulator runs

def test_testbench_error_with_exit_zero_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        model_bench.run_tool(["sh", "-c", "echo 'error: give +mode=step or +mode=sndr, and +out=FILE'"], tmp_path, "run.log")


def test_missing_simulator_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="cannot run"):
        model_bench.run_tool([tmp_path / "no_such_simulator"], tmp_path, "run.log")
