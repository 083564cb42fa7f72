#!/usr/bin/env python3
"""The datasheet's curves, from the run folders of a whole signoff run of the stage."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling  # noqa: E402
from plot_settling import netlist_kind  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS = dict(zip(CORNERS, ("black", "tab:red", "tab:blue", "tab:green", "tab:orange")))
SPAN_NS = (-2.0, 30.0)
CM_LIMIT_MV = 25.0
DPI = 80


class PlotError(Exception):
    pass


def corner_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def first_step(record):
    """Time from the first held CK2 edge, and the differential output and common mode there."""
    phases = settling.held_phases(record)
    if not phases:
        raise PlotError("no held phase in the settling record")
    rise, _stop = phases[0]
    time = (record["time"] - rise) * 1e9
    shown = (time >= SPAN_NS[0]) & (time <= SPAN_NS[1])
    differential = (record["outp"] - record["outn"])[shown]
    common = ((record["outp"] + record["outn"]) / 2 - record["ref"])[shown]
    return time[shown], differential, common


def steps(spec, output):
    figure, axes = plt.subplots(2, 2, figsize=(9.0, 6.0), sharex=True)
    for column, end in enumerate(settling.FRONT_ENDS):
        upper, lower = axes[0][column], axes[1][column]
        for corner in CORNERS:
            folder = corner_folder(spec, "settling", corner)
            records = settling.read_record(folder / settling.DATA_NAME)
            step = [s for s in settling.measure(records) if s.front_end == end][0]
            time, differential, _common = first_step(records[end])
            label = f"{corner}: {step.settle * 1e9:.1f} ns"
            upper.plot(time, differential, color=COLOURS[corner], linewidth=0.9, label=label)
            error = np.abs(differential - step.final) / abs(step.final)
            lower.semilogy(time, np.maximum(error, 1e-6), color=COLOURS[corner], linewidth=0.9)
        lower.axhline(settling.BAND, color="grey", linestyle="--", linewidth=0.8)
        lower.axvline(20.0, color="grey", linestyle=":", linewidth=0.8)
        lower.set_ylim(1e-5, 3)
        upper.set_title(f"{end} front end")
        upper.legend(loc="lower right", fontsize=8)
        lower.set_xlabel("time from the CK2 edge (ns)")
        for axis in (upper, lower):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("OUTP - OUTN (V)")
    axes[1][0].set_ylabel("error / final")
    kind = netlist_kind(corner_folder(spec, "settling", "tt"))
    figure.suptitle(f"Full-scale step at the five corners, {kind}")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def read_columns(path, names):
    if not path.is_file():
        raise PlotError(f"no data file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if any(name not in header for name in names):
        raise PlotError(f"{path} lacks a column of {names}")
    table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if table.ndim != 2 or len(table) < 10:
        raise PlotError(f"{path} holds too few rows")
    return [table[:, header.index(name)] for name in names]


def loop_gain(spec, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        folder = corner_folder(spec, "loopgain", corner)
        frequency, gain, phase = read_columns(folder / "loopgain_diff.dat", ("frequency", "tdb", "tph"))
        phase = np.degrees(np.unwrap(np.radians(phase)))
        phase -= 360 * np.round(phase[0] / 360)
        upper.semilogx(frequency, gain, color=COLOURS[corner], linewidth=0.9, label=corner)
        lower.semilogx(frequency, phase, color=COLOURS[corner], linewidth=0.9)
    upper.axhline(0, color="grey", linewidth=0.8)
    lower.axhline(-180, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_ylim(-40, 100)
    lower.set_ylim(-270, 45)
    upper.legend(loc="upper right", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    kind = netlist_kind(corner_folder(spec, "loopgain", "tt"))
    figure.suptitle(f"Differential loop gain in phase 2 at zero output, {kind}", fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def output_cm(spec, output):
    folder = corner_folder(spec, "settling", "tt")
    records = settling.read_record(folder / settling.DATA_NAME)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for end, style in zip(settling.FRONT_ENDS, ("-", "--")):
        time, _differential, common = first_step(records[end])
        axis.plot(time, common * 1e3, linestyle=style, color="black", linewidth=0.9, label=f"{end} front end")
    for level in (-CM_LIMIT_MV, CM_LIMIT_MV):
        axis.axhline(level, color="tab:red", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time from the CK2 edge (ns)")
    axis.set_ylabel("(OUTP + OUTN)/2 - VOCM (mV)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Output common mode through a full-scale step, tt, {netlist_kind(folder)}")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def offset_histogram(spec, output):
    folders = sorted((spec / "offset").glob("tt_sample_*"), key=lambda f: int(f.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch samples under {spec / 'offset'}")
    values = []
    for folder in folders:
        log = folder / "run.log"
        found = re.findall(r"^vos_mv\s*=\s*(\S+)", log.read_text() if log.is_file() else "", re.M)
        if not found:
            raise PlotError(f"no vos_mv in {log}")
        values.append(float(found[-1]))
    values = np.array(values)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.hist(values, bins=np.arange(-8, 8.5, 1.0), color="grey", edgecolor="black")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset of {len(values)} mismatch samples at tt, sigma {values.std(ddof=1):.2f} mV, "
                   f"{netlist_kind(folders[0])}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def last_edge_record(path):
    """Time from the last rising CK2 edge, in ns, and the differential output of a step record."""
    # ngspice names its columns v(ck2) and counts seconds, the model's testbench ck2 and nanoseconds
    if path.name.startswith("transistor"):
        time, clock, plus, minus = read_columns(path, ("time", "v(ck2)", "v(outp)", "v(outn)"))
    else:
        time, clock, plus, minus = read_columns(path, ("time", "ck2", "outp", "outn"))
        time = time * 1e-9
    edges = settling.crossings(time, clock, (clock.max() + clock.min()) / 2, True)
    if not edges.size:
        raise PlotError(f"no rising CK2 edge in {path}")
    return (time - edges[-1]) * 1e9, plus - minus


def model_steps(spec, output):
    folder = corner_folder(spec, "model", "tt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    runs = (("transistor.dat", "transistors", "black", "-"),
            ("step_icarus.dat", "model, Icarus", "tab:red", "--"),
            ("step_verilator.dat", "model, Verilator", "tab:blue", ":"))
    for name, label, colour, style in runs:
        time, differential = last_edge_record(folder / name)
        shown = (time >= SPAN_NS[0]) & (time <= SPAN_NS[1])
        final = differential[-1]
        upper.plot(time[shown], differential[shown], color=colour, linestyle=style, linewidth=1.0, label=label)
        error = np.abs(differential[shown] - final) / abs(final)
        lower.semilogy(time[shown], np.maximum(error, 1e-6), color=colour, linestyle=style, linewidth=1.0)
    lower.axhline(settling.BAND, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylim(1e-5, 3)
    upper.set_ylabel("OUTP - OUTN (V)")
    lower.set_ylabel("error / final")
    lower.set_xlabel("time from the CK2 edge (ns)")
    upper.legend(loc="lower right", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Model against the transistors, full-scale step at tt, {netlist_kind(folder)}", fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


PLOTS = {
    "datasheet_steps.png": steps,
    "datasheet_loopgain.png": loop_gain,
    "datasheet_output_cm.png": output_cm,
    "datasheet_offset.png": offset_histogram,
    "datasheet_model.png": model_steps,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run, such as build/signoff/umaveld")
    parser.add_argument("out", type=Path, help="folder for the pictures")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    failed = 0
    for name, plot in PLOTS.items():
        try:
            plot(spec, args.out / name)
            print(f"wrote {args.out / name}")
        except (PlotError, settling.MeasureError, OSError, ValueError) as error:
            print(f"datasheet_plots.py: error: {name}: {error}", file=sys.stderr)
            failed += 1
        finally:
            plt.close("all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
