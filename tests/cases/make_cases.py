#!/usr/bin/env python3
"""Writes the settling-measure cases beside this script: python3 tests/cases/make_cases.py"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
VOCM = 0.6
EDGE = 0.1e-9
PERIOD = 50e-9
HIGH = 24e-9
HELD = 300e-9
RESET_TAU = 0.3e-9
CM_TAU = 3e-9
FRONT_ENDS = ("boot", "gate")

# The output holds this long after CK2 falls, until the reset closes
HOLD = 0.5e-9

# The common mode sits this far off in phase 1, where no step measures it
IDLE_CM = 0.030

# Signal columns of each front end, as the settling bench writes them
SIGNALS = ("ck2", "outp", "outn", "ref", "adcp", "adcn", "fp", "fn")

# Common-mode parts of a held step are triangles: the edge kick peaks 0.2 ns after the edge and
# lasts 0.4 ns, the bump peaks at 3 ns and the undershoot at 10 ns, each lasting 2 ns
KICK_PEAK, KICK_HALF = 0.2e-9, 0.2e-9
BUMP_PEAK, UNDERSHOOT_PEAK, SLOW_HALF = 3e-9, 10e-9, 1e-9

# Folding nodes rest here, and dip this low in the second ordinary period, where no step measures them
FOLD_REST = 0.55
FOLD_IDLE_DIP = (0.05, 60e-9)
FOLD_WIDTH = 1e-9


def clock_schedule():
    """Rising edges of CK2 (the edge's start) and their high times: two ordinary periods, then two held steps."""
    rises = [25e-9, 75e-9, 125e-9]
    highs = [HIGH, HIGH, HELD]
    rises.append(rises[-1] + HELD + PERIOD - HIGH)
    highs.append(HELD)
    return rises, highs


def dip_times(dips):
    """Bottom of each folding-node dip, (time, depth), from (step, delay after the held edge, depth)."""
    rises, _ = clock_schedule()
    held = rises[2:]
    return [(held[step - 1] + EDGE / 2 + delay, level) for step, delay, level in dips]


def grid(options):
    rises, highs = clock_schedule()
    end = rises[-1] + highs[-1] + 10e-9
    parts = [np.arange(0, end, 5e-9), [end, FOLD_IDLE_DIP[1]]]
    for option in options:
        lead = option["output_lead"]
        for rise, high in zip(rises, highs):
            fall = rise + high
            parts.append([rise, rise + EDGE / 2, rise + EDGE / 2 - lead, rise + EDGE, fall, fall + 0.2 * EDGE,
                          fall + EDGE / 2, fall + EDGE])
            parts.append(fall + np.arange(-0.5e-9, 1.5e-9, 0.1e-9))
            if high == HELD:
                begin = rise + EDGE / 2 - lead
                parts.append(begin + np.arange(-3e-9, 20e-9, 0.2e-9))
                parts.append(begin + np.arange(20e-9, 40e-9, 0.5e-9))
        parts.append([time for time, _ in dip_times([dip[1:] for dip in option["dips"]])])
    time = np.unique(np.concatenate(parts))
    return time[(time >= 0) & (time <= end)]


def triangle(time, peak, half, height):
    return height * np.clip(1 - np.abs(time - peak) / half, 0, None)


def signals(time, taus, finals, bumps, starts, offsets, output_lead, kick, invert, dips, adc_taus, parts, **_):
    """CK2, OUTP, OUTN, the reference, both ADC capacitors and both folding nodes of one front end."""
    rises, highs = clock_schedule()

    # The ordinary periods step by a fifth of full scale, with a common-mode bump that no held step may count
    finals = (0.1, -0.1) + tuple(finals)
    taus = (2e-9, 2e-9) + tuple(taus)
    bumps = (0.040, 0.040) + tuple(bumps)
    starts = (0.0, 0.0) + tuple(starts)
    offsets = (0.0, 0.0) + tuple(offsets)

    adc_taus = (None, None) + tuple(adc_taus)
    parts = (None, None) + tuple(parts)

    clock = np.zeros_like(time)
    differential = np.zeros_like(time)
    common = np.full_like(time, VOCM + IDLE_CM)
    adc_steps = []
    for rise, high, final, tau, bump, start, offset, adc_tau, part in zip(
            rises, highs, finals, taus, bumps, starts, offsets, adc_taus, parts):
        fall = rise + high
        clock += np.interp(time, [rise, rise + EDGE, fall, fall + EDGE], [0, VDD, VDD, 0], left=0, right=0)

        # The step starts at the 50% point of the edge, from the reset level or from a given start
        begin = rise + EDGE / 2 - output_lead
        before = (time >= begin - 1e-9) & (time < begin)
        differential[before] = start
        common[before] = VOCM + offset + bump
        amplify = (time >= begin) & (time < fall + HOLD)
        differential[amplify] = final + (start - final) * np.exp(-(time[amplify] - begin) / tau)
        common[amplify] = VOCM + offset + bump * np.exp(-(time[amplify] - begin) / CM_TAU)

        # The ADC capacitors follow the outputs, or settle with a time constant of their own
        if adc_tau is not None:
            adc_steps.append((amplify, final + (start - final) * np.exp(-(time[amplify] - begin) / adc_tau)))

        # Phase-1 level, edge kick, bump, undershoot and settled level, in place of the plain bump
        if part is not None:
            phase1, edge, rise_bump, undershoot, settled = part
            common[(time >= begin - 3e-9) & (time < begin)] = VOCM + phase1
            after = time[amplify] - begin
            common[amplify] = (VOCM + settled + triangle(after, KICK_PEAK, KICK_HALF, edge)
                               + triangle(after, BUMP_PEAK, SLOW_HALF, rise_bump)
                               + triangle(after, UNDERSHOOT_PEAK, SLOW_HALF, undershoot))
        level = final + (start - final) * math.exp(-(fall + HOLD - begin) / tau)

        kicked = (time > fall) & (time < fall + HOLD)
        differential[kicked] += kick

        reset = (time >= fall + HOLD) & (time < fall + PERIOD - HIGH)
        differential[reset] = level * np.exp(-(time[reset] - fall - HOLD) / RESET_TAU)
    if invert:
        clock = VDD - clock

    # Triangular dips of the folding nodes, whose bottoms lie on the grid
    folds = {"fp": np.full_like(time, FOLD_REST), "fn": np.full_like(time, FOLD_REST)}
    idle_depth, idle_time = FOLD_IDLE_DIP
    for node in folds:
        folds[node] = np.minimum(folds[node], idle_depth + (FOLD_REST - idle_depth) * np.abs(time - idle_time) / FOLD_WIDTH)
    for (node, _, _, _), (bottom, depth) in zip(dips, dip_times([dip[1:] for dip in dips])):
        folds[node] = np.minimum(folds[node], depth + (FOLD_REST - depth) * np.abs(time - bottom) / FOLD_WIDTH)
    adc = differential.copy()
    for amplify, values in adc_steps:
        adc[amplify] = values
    return {"ck2": clock, "outp": common + differential / 2, "outn": common - differential / 2,
            "ref": np.full_like(time, VOCM), "adcp": common + adc / 2, "adcn": common - adc / 2, **folds}


def front_end(taus=(2e-9, 2e-9), finals=(0.5, -0.5), bumps=(0.012, 0.020), starts=(0.0, 0.0), offsets=(0.0, 0.0),
              output_lead=0.0, kick=0.0, invert=False, dips=(), adc_taus=(None, None), parts=(None, None)):
    """One front end's waveforms; offsets are where the common mode settles, dips are
    (node, step, delay after the held edge, depth), adc_taus the ADC capacitors' own time
    constants, and parts (phase 1, edge kick, bump, undershoot, settled) of each step's common mode."""
    return dict(taus=taus, finals=finals, bumps=bumps, starts=starts, offsets=offsets, output_lead=output_lead,
                kick=kick, invert=invert, dips=tuple(dips), adc_taus=tuple(adc_taus), parts=tuple(parts))


def make(name, note, boot=None, gate=None, columns=None, cut=None, partial=False, garble=False, **both):
    """Writes one record; options given to make apply to both front ends, boot and gate to one."""
    options = {"boot": front_end(**(both | (boot or {}))), "gate": front_end(**(both | (gate or {})))}
    time = grid(options.values())
    waveforms = {end: signals(time, **option) for end, option in options.items()}

    names = columns or [f"{signal}_{end}" for end in FRONT_ENDS for signal in SIGNALS]
    header = ["time"] + [f"v({column})" if column.split("_")[0] not in ("fp", "fn", "ref") else column
                         for column in names]
    table = [time] + [waveforms[column.rsplit("_", 1)[1]][column.rsplit("_", 1)[0]] for column in names]
    rows = [" ".join(f"{value:.9g}" if index else f"{value:.8e}" for index, value in enumerate(values))
            for values in zip(*table)]
    if garble:
        middle = len(rows) // 2
        rows[middle] = rows[middle].replace("e", "x", 2)
    if cut is not None:
        kept = int(np.searchsorted(time, cut))
        rows = rows[:kept] + [rows[kept][:12]] * partial
    lines = ["# Generated by tests/cases/make_cases.py", f"# {note}", " ".join(header), *rows]
    (HERE / name).write_text("\n".join(lines) + "\n" * (not partial))


def main():
    # Both front ends alike
    make("rc_tau2.dat", "Both steps from the reset level, tau 2 ns: 2 ns times ln 1000, 13.8155 ns; common mode 20 mV")
    make("rc_full_swing.dat", "Steps from minus to plus full scale and back, tau 2 ns: 2 ns times ln 2000, 15.2018 ns",
         starts=(-0.5, 0.5))
    make("slow_first.dat", "First step tau 2.5 ns and 12 mV, second 2 ns and 20 mV: 17.2694 ns, 20 mV",
         taus=(2.5e-9, 2e-9), bumps=(0.012, 0.020))
    make("slow_second.dat", "First step tau 2 ns and 20 mV, second 2.5 ns and 12 mV: 17.2694 ns, 20 mV",
         taus=(2e-9, 2.5e-9), bumps=(0.020, 0.012))
    make("kick_at_fall.dat", "The output jumps 20 mV as each falling CK2 edge begins: still 13.8155 ns",
         kick=0.020)

    # One front end worse in settling and the other in common mode, in both orders
    make("boot_slower.dat", "Bootstrapped front end tau 2.5 ns and 12 mV, gate 2 ns and 20 mV: 17.2694 ns, 20 mV",
         boot={"taus": (2.5e-9, 2.5e-9), "bumps": (0.012, 0.012)}, gate={"bumps": (0.020, 0.020)})
    make("gate_slower.dat", "Gate front end tau 2.5 ns and 12 mV, bootstrapped 2 ns and 20 mV: 17.2694 ns, 20 mV",
         boot={"bumps": (0.020, 0.020)}, gate={"taus": (2.5e-9, 2.5e-9), "bumps": (0.012, 0.012)})

    # The common mode settling off its reference: the error counts the offset, the kick does not
    make("offset_boot.dat", "Bootstrapped common mode settles at +8 mV after a 12 mV bump, gate at -5 mV after 21 mV: "
         "error 20 mV, kick 21 mV", boot={"offsets": (0.008, 0.008), "bumps": (0.012, 0.012)},
         gate={"offsets": (-0.005, -0.005), "bumps": (0.021, 0.021)})
    make("offset_gate.dat", "Gate common mode settles at +8 mV after a 12 mV bump, bootstrapped at -5 mV after 21 mV: "
         "error 20 mV, kick 21 mV", boot={"offsets": (-0.005, -0.005), "bumps": (0.021, 0.021)},
         gate={"offsets": (0.008, 0.008), "bumps": (0.012, 0.012)})

    # The ADC capacitors settling after the outputs, or before them
    make("adc_slower.dat", "Gate ADC capacitors tau 2.5 ns behind outputs of 2 ns: 17.2694 ns; bootstrapped 13.8155 ns",
         gate={"adc_taus": (2.5e-9, 2.5e-9)})
    make("adc_faster.dat", "Bootstrapped ADC capacitors tau 1.5 ns, outputs 2 ns: the outputs' 13.8155 ns",
         boot={"adc_taus": (1.5e-9, 1.5e-9)})
    make("adc_never_settles.dat", "The gate's ADC capacitors have tau 100 ns in the second step",
         gate={"adc_taus": (2e-9, 100e-9)})

    # Parts of the common mode, in mV: phase 1, edge kick, bump, undershoot, settled. The larger
    # part sits in the first step of one front end and in the second of the other.
    millivolts = lambda *values: tuple(value * 1e-3 for value in values)
    make("cm_parts.dat", "Bootstrapped: phase 1 +2, edge +15, bump +12, settled -3, error 17 mV; "
         "gate: phase 1 -4, edge -17, bump -9, settled +1, error 21 mV",
         boot={"parts": (millivolts(2, 20, 12, -7, -3), millivolts(1, 10, 6, -3, -1))},
         gate={"parts": (millivolts(-2, -10, 3, -4, 0.5), millivolts(-4, -22, 5, -9, 1))})

    # Folding nodes: the least in either node, front end and step, never the dip outside the steps
    make("fold_gate_fn.dat", "Least folding node 0.21 V, gate FN in step 2; bootstrapped FP 0.32 V in step 1",
         boot={"dips": [("fp", 1, 1.5e-9, 0.32)]}, gate={"dips": [("fn", 2, 3.1e-9, 0.21), ("fp", 1, 2e-9, 0.40)]})
    make("fold_boot_fp.dat", "Least folding node 0.21 V, bootstrapped FP in step 1; gate FN 0.32 V in step 2",
         boot={"dips": [("fp", 1, 3.1e-9, 0.21), ("fn", 2, 2e-9, 0.40)]}, gate={"dips": [("fn", 2, 1.5e-9, 0.32)]})

    # Records that must be refused, the fault in one front end where it can be
    make("falling_edge.dat", "CK2 inverted, so each step follows a falling edge", invert=True)
    make("late_edge.dat", "Each step of the gate front end starts 10 ns before its CK2 edge",
         gate={"output_lead": 10e-9})
    make("wrong_sign.dat", "The first step of the bootstrapped front end goes to minus full scale",
         boot={"finals": (-0.5, 0.5)})
    make("never_settles.dat", "The second step of the gate front end has tau 100 ns in a 300 ns phase",
         gate={"taus": (2e-9, 100e-9)})
    make("no_gate.dat", "The gate front end is missing",
         columns=[f"{signal}_boot" for signal in SIGNALS])
    make("no_fold.dat", "The gate front end has no FN column",
         columns=[f"{signal}_{end}" for end in FRONT_ENDS for signal in SIGNALS if (signal, end) != ("fn", "gate")])
    make("no_adc.dat", "The bootstrapped front end has no ADCN column",
         columns=[f"{signal}_{end}" for end in FRONT_ENDS for signal in SIGNALS if (signal, end) != ("adcn", "boot")])
    make("garbled.dat", "A number in the middle of the file is garbled", garble=True)
    make("truncated_line.dat", "The file stops in the middle of a line, inside the second held step", cut=600e-9, partial=True)
    make("truncated_record.dat", "The file stops after a whole line, inside the second held step", cut=600e-9)


if __name__ == "__main__":
    main()
