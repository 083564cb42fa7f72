#!/usr/bin/env python3
"""Plot the held steps of a settling run, both front ends: the differential output and its error against the 0.1% band."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling  # noqa: E402

SPAN_NS = (-2.0, 30.0)


def netlist_kind(folder):
    """The run's ota as signoff gave it: the schematic keeps the opamp subcircuit, the extracted ota is flat."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise settling.MeasureError(f"no netlist {cells}")
    text = cells.read_text().lower()
    return "schematic" if ".subckt opamp " in text else "extracted ota"


def main(argv):
    if len(argv) != 3:
        print("usage: plot_settling.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])
    try:
        records = settling.read_record(folder / settling.DATA_NAME)
        steps = settling.measure(records)
        kind = netlist_kind(folder)
    except settling.MeasureError as error:
        print(f"plot_settling.py: error: {error}", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for end in settling.FRONT_ENDS:
        record = records[end]
        time = record["time"]
        differential = record["outp"] - record["outn"]
        mine = [step for step in steps if step.front_end == end]
        for (rise, _stop), step in zip(settling.held_phases(record), mine):
            relative = (time - rise) * 1e9
            shown = (relative >= SPAN_NS[0]) & (relative <= SPAN_NS[1])
            label = f"{end} step {step.number}: {step.settle * 1e9:.2f} ns"
            upper.plot(relative[shown], differential[shown], label=label)
            error = np.abs(differential[shown] - step.final) / abs(step.final)
            lower.semilogy(relative[shown], np.maximum(error, 1e-6), label=label)

    lower.axhline(settling.BAND, color="black", linestyle="--", linewidth=0.8, label="0.1% band")
    lower.axvline(20.0, color="grey", linestyle=":", linewidth=0.8, label="20 ns")
    upper.set_ylabel("OUTP - OUTN (V)")
    lower.set_ylabel("error / final")
    lower.set_xlabel("time from the CK2 edge (ns)")
    lower.set_ylim(1e-5, 3)
    upper.legend(loc="lower right")
    lower.legend(loc="upper right")
    upper.grid(True, linewidth=0.3)
    lower.grid(True, linewidth=0.3)
    figure.suptitle(f"Umaveld full-scale steps, {kind}, {folder.name}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
