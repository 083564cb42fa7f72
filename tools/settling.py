#!/usr/bin/env python3
"""Settling time, output common mode and least folding-node voltage of the settling testbench's held steps."""

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

DATA_NAME = "settling.dat"

# Each copy of the stage drives one ADC front end, and every column but time is named SIGNAL_FRONTEND
FRONT_ENDS = ("boot", "gate")
SIGNALS = ("ck2", "outp", "outn", "ref", "adcp", "adcn", "fp", "fn")


def columns_of(front_ends):
    return ("time",) + tuple(f"{signal}_{end}" for end in front_ends for signal in SIGNALS)

FOLDS = ("fp", "fn")

# The bench steps to plus full scale first, then to minus full scale
EXPECTED_SIGNS = (+1, -1)

BAND = 1e-3
HELD_MIN_S = 100e-9
END_GUARD_S = 0.5e-9
MIN_CLOCK_SWING_V = 0.3
MIN_FINAL_V = 0.05

# A step must stay inside its band for this share of its held phase, or its final value means nothing
QUIET_SHARE = 0.2

# At the CK2 edge the output must still be at least this share of the final value away from it.
# Otherwise the step began before the edge.
EDGE_SHARE = 0.5

# Parts of the output common mode against the reference. Phase 1 is read before CK1 starts to
# fall, the edge kick from then to 1.5 ns after the CK2 edge, and the slewing bump and undershoot
# from there to the end of the held phase, against the settled value at its end.
PHASE1_FROM_S = 2.0e-9
PHASE1_TO_S = 0.3e-9
EDGE_WINDOW_S = 1.5e-9


class MeasureError(Exception):
    pass


class Step(NamedTuple):
    settle: float
    common: float
    final: float
    output_settle: float
    adc_settle: float
    phase1: float
    edge: float
    bump: float
    settled: float
    front_end: str
    number: int


def read_record(path, front_ends=FRONT_ENDS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    header, rows = None, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None:
            header = [name.lower().removeprefix("v(").removesuffix(")") for name in fields]
            columns = columns_of(front_ends)
            missing = [name for name in columns if header.count(name) != 1]
            if missing:
                raise MeasureError(f"{path}:{number}: the header must name each of {', '.join(columns)} once "
                                   f"(missing or repeated: {', '.join(missing)})")
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} numbers, found {len(fields)} "
                               "(the file is garbled or truncated)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r} (the file is garbled)") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite in {line.strip()!r}")
        rows.append(values)

    if header is None:
        raise MeasureError(f"{path} holds no header line")
    if len(rows) < 10:
        raise MeasureError(f"{path} holds only {len(rows)} rows of data")
    table = np.array(rows)
    time = table[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        where = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time runs backwards after {time[where]:.6g} s")
    return {end: {"time": time, **{signal: table[:, header.index(f"{signal}_{end}")] for signal in SIGNALS}}
            for end in front_ends}


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_phases(record):
    """(start, end) of every CK2 high phase that lasts at least HELD_MIN_S.

    A phase starts at the 50% point of its rising edge. It ends END_GUARD_S before the 50% point of its falling
    edge, because the ADC switch that opens on that edge kicks the outputs as soon as the edge begins.
    """
    time, clock = record["time"], record["ck2"]
    low, high = float(clock.min()), float(clock.max())
    if high - low < MIN_CLOCK_SWING_V:
        raise MeasureError(f"CK2 swings only {high - low:.3g} V, so it has no edges")
    middle = (low + high) / 2
    rises, falls = crossings(time, clock, middle, True), crossings(time, clock, middle, False)

    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise >= HELD_MIN_S:
            phases.append((float(rise), float(later[0]) - END_GUARD_S))
    return phases


def window_of(time, signal, start, end):
    """Samples of signal from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)])))


def settle_time(time, signal, rise, end, sign, label):
    """Time from rise to the last exit from the 0.1% band around the value at end, and that value."""
    window, output = window_of(time, signal, rise, end)
    start, final = output[0], output[-1]
    if abs(final) < MIN_FINAL_V:
        raise MeasureError(f"{label}: the output ends at {final:+.4f} V, too small for a full-scale step")
    if np.sign(final) != sign or np.sign(final - start) != sign:
        raise MeasureError(f"{label}: the output steps from {start:+.4f} V to {final:+.4f} V, "
                           f"but the bench steps it {'up' if sign > 0 else 'down'} (wrong sign)")
    if abs(final - start) < EDGE_SHARE * abs(final):
        raise MeasureError(f"{label}: the output is already at {start:+.4f} V of its final {final:+.4f} V "
                           "at the CK2 edge, so the step began before the edge")

    # Last sample outside the band, then the band's edge between it and the next sample
    band = BAND * abs(final)
    last = np.flatnonzero(np.abs(output - final) > band)[-1]
    boundary = final + math.copysign(band, output[last] - final)
    share = (boundary - output[last]) / (output[last + 1] - output[last])
    crossing = window[last] + share * (window[last + 1] - window[last])
    if crossing > end - QUIET_SHARE * (end - rise):
        raise MeasureError(f"{label}: the output never settles in its window (still outside the 0.1% band "
                           f"{(crossing - rise) * 1e9:.4g} ns after the edge, of {(end - rise) * 1e9:.4g} ns)")
    return crossing - rise, final


def signed_extreme(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def settle_step(record, rise, end, sign, label):
    """(settling time, worst common-mode error, final output, output and ADC settling times,
    phase-1 level, edge kick, slewing bump, settled level) of one held step."""
    time = record["time"]
    common = (record["outp"] + record["outn"]) / 2 - record["ref"]

    # The ADC samples its capacitor, so the step counts until both outputs and capacitors settle
    output_settle, final = settle_time(time, record["outp"] - record["outn"], rise, end, sign, label)
    adc_settle, _ = settle_time(time, record["adcp"] - record["adcn"], rise, end, sign, f"{label}, ADC capacitors")

    # Amplification runs from the 50% point of the CK2 edge to the end of the held phase
    _, error = window_of(time, common, rise, end)
    settled = error[-1]
    span, before = window_of(time, common, rise - PHASE1_FROM_S, rise - PHASE1_TO_S)
    phase1 = float(np.trapezoid(before, span) / (PHASE1_FROM_S - PHASE1_TO_S))
    _, edge = window_of(time, common, rise - PHASE1_TO_S, rise + EDGE_WINDOW_S)
    _, slewing = window_of(time, common, rise + EDGE_WINDOW_S, end)
    return Step(max(output_settle, adc_settle), float(np.max(np.abs(error))), final, output_settle, adc_settle,
                phase1, signed_extreme(edge - phase1), signed_extreme(slewing - settled), float(settled), "", 0)


def steps_of(record, front_end, signs=EXPECTED_SIGNS):
    """The held phases of one front end's record, checked against the bench's steps."""
    phases = held_phases(record)
    if not phases:
        raise MeasureError(f"{front_end}: no rising CK2 edge is followed by a held phase 2 of at least "
                           f"{HELD_MIN_S * 1e9:g} ns")
    if len(phases) != len(signs):
        raise MeasureError(f"{front_end}: expected {len(signs)} held phase-2 steps, found {len(phases)} "
                           f"(the record ends at {record['time'][-1] * 1e9:.6g} ns; is it truncated?)")
    return phases


def measure(records, signs=EXPECTED_SIGNS):
    """Every held step of every front end, in the order of the records."""
    steps = []
    for end, record in records.items():
        for number, ((rise, stop), sign) in enumerate(zip(steps_of(record, end, signs), signs), 1):
            label = f"{end}: step {number} (CK2 edge at {rise * 1e9:.6g} ns)"
            steps.append(settle_step(record, rise, stop, sign, label)._replace(front_end=end, number=number))
    return steps


def fold_minimum(records, signs=EXPECTED_SIGNS):
    """(voltage, front end, node, time) of the least folding-node voltage inside the held steps."""
    lowest = None
    for end, record in records.items():
        time = record["time"]
        for rise, stop in steps_of(record, end, signs):
            inside = (time >= rise) & (time <= stop)
            for node in FOLDS:
                index = int(np.argmin(np.where(inside, record[node], np.inf)))
                if lowest is None or record[node][index] < lowest[0]:
                    lowest = (float(record[node][index]), end, node, float(time[index]))
    return lowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time and output common-mode error of the settling testbench.")
    parser.add_argument("data", nargs="?", help=f"the deck's wrdata file (default: $SIGNOFF_DIR/{DATA_NAME})")
    parser.add_argument("--front-ends", default=",".join(FRONT_ENDS),
                        help="the copies' suffixes in the record, comma-separated (default: %(default)s)")
    parser.add_argument("--steps", default=",".join(f"{sign:+d}" for sign in EXPECTED_SIGNS),
                        help="the sign of each held step in order, comma-separated (default: %(default)s)")
    parser.add_argument("--name", default=DATA_NAME, help="the record's name in $SIGNOFF_DIR (default: %(default)s)")
    options = parser.parse_args(argv)
    front_ends = tuple(options.front_ends.split(","))
    try:
        signs = tuple(int(sign) for sign in options.steps.split(","))
    except ValueError:
        signs = ()
    if not signs or not all(sign in (-1, 1) for sign in signs):
        parser.error(f"--steps takes signs such as +1,-1, not {options.steps!r}")

    try:
        if options.data:
            path = Path(options.data)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / options.name
        else:
            raise MeasureError("give the data file, or set SIGNOFF_DIR to the run folder")
        records = read_record(path, front_ends)
        steps = measure(records, signs)
        fold, fold_end, fold_node, fold_time = fold_minimum(records, signs)
    except MeasureError as error:
        print(f"settling.py: error: {error}", file=sys.stderr)
        return 1

    for step in steps:
        print(f"{step.front_end} step {step.number}: final {step.final:+.5f} V, settles in {step.settle * 1e9:.4f} ns "
              f"(outputs {step.output_settle * 1e9:.4f}, ADC capacitors {step.adc_settle * 1e9:.4f}), "
              f"worst common-mode error {step.common * 1e3:.3f} mV; phase 1 {step.phase1 * 1e3:+.3f} mV, "
              f"edge kick {step.edge * 1e3:+.3f} mV, slewing {step.bump * 1e3:+.3f} mV, settled {step.settled * 1e3:+.3f} mV")
    print(f"least folding node: {fold:.4f} V at {fold_node.upper()} of the {fold_end} copy, {fold_time * 1e9:.4f} ns")

    # Each front end under its own names, then the worse of the two. The signed parts take the
    # step whose part is largest in magnitude.
    for end in front_ends:
        mine = [step for step in steps if step.front_end == end]
        print(f"settle_{end}_ns = {max(step.settle for step in mine) * 1e9:.4f}")
        print(f"cm_error_{end}_mv = {max(step.common for step in mine) * 1e3:.4f}")
        for part in ("phase1", "edge", "bump", "settled"):
            print(f"cm_{part}_{end}_mv = {signed_extreme(np.array([getattr(step, part) for step in mine])) * 1e3:.4f}")
    print(f"settle_ns = {max(step.settle for step in steps) * 1e9:.4f}")
    print(f"cm_error_mv = {max(step.common for step in steps) * 1e3:.4f}")
    print(f"fold_min_v = {fold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
