#!/usr/bin/env python3
"""Writes the leaf cells opamp.sp, cmfb1.sp, cmfb2.sp and bias.sp into cells/ (or into the folder given)."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Widths and lengths in um, capacitor sides in um, finger counts as integers
SIZES = {
    # bias finger, 5 uA at VBN, shared by every NMOS current source
    "bias_finger_width": 2.5,
    "bias_finger_length": 1,
    "bias_diode_fingers": 4,
    "bias_resistor_width": 1,
    "bias_resistor_length": 20,

    # input pair and tail
    "input_width": 10,
    "input_length": 0.5,
    "tail_fingers": 36,
    "tail_cascode_finger_width": 10,
    "tail_cascode_fingers": 8,
    "tail_cascode_length": 0.5,

    # folding sources and cascodes
    "load_finger_width": 10,
    "load_fingers": 6,
    "load_length": 0.5,
    "cascode_finger_width": 8,
    "cascode_fingers": 6,
    "cascode_length": 0.3,

    # folded-branch sinks and cascodes
    "sink_fingers": 13,
    "sink_cascode_finger_width": 5,
    "sink_cascode_fingers": 2,
    "sink_cascode_length": 0.5,

    # cascode bias diodes
    "cascode_bias_fingers": 4,
    "pmos_bias_width": 4,
    "pmos_bias_length": 1,
    "sink_cascode_diode_width": 1.5,
    "sink_cascode_diode_length": 2,
    "tail_cascode_diode_width": 1.5,
    "tail_cascode_diode_length": 1,

    # second stage (M11/M13 and M12/M14)
    "second_stage_finger_width": 2.9,
    "second_stage_fingers": 20,
    "second_stage_length": 0.2,
    "second_sink_finger_width": 2.5,
    "second_sink_fingers": 8,
    "second_sink_length": 0.5,

    # Miller compensation
    "miller_cap_side": 22,
    "zero_resistor_width": 1,
    "zero_resistor_length": 60,

    # stage-1 reset switch
    "reset_nmos_width": 3,
    "reset_pmos_width": 6,
    "reset_length": 0.13,

    # cmfb1
    "cmfb1_pair_finger_width": 4,
    "cmfb1_pair_fingers": 4,
    "cmfb1_pair_length": 1,
    "cmfb1_tail_fingers": 10,
    "cmfb1_replica_fingers": 2,
    "cmfb1_cascode_fingers": 5,

    # cmfb2
    "detector_resistor_width": 0.5,
    "detector_resistor_length": 88,
    "detector_cap_side": 8,
    "cmfb2_pair_finger_width": 3,
    "cmfb2_pair_fingers": 8,
    "cmfb2_pair_length": 0.5,
    "degeneration_width": 1,
    "degeneration_length": 1,
    "cmfb2_tail_fingers": 5,
    "cmfb2_load_finger_width": 3,
    "cmfb2_load_fingers": 2,
    "cmfb2_load_length": 0.5,
    "cmfb2_mirror_fingers": 7,
    "cmfb2_replica_finger_width": 2.5,
    "cmfb2_replica_fingers": 2,

    # M11 replica in the bias cell
    "replica_fingers": 7,
    "replica_cascode_finger_width": 5,
    "replica_cascode_fingers": 2,
    "replica_cascode_length": 0.5,
}

# MIM capacitance per area, for the comment on Cc
MIM_FF_PER_UM2 = 1.5

# Drain and source diffusion extend 0.34 um from the gate, sources on the outside
DIFFUSION_LENGTH = 0.34


def mosfet(name, drain, gate, source, bulk, kind, finger_width, fingers, length):
    fingers = int(fingers)
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    drain_area = drains * finger_width * DIFFUSION_LENGTH
    drain_perimeter = drains * 2 * (finger_width + DIFFUSION_LENGTH)
    source_area = sources * finger_width * DIFFUSION_LENGTH
    source_perimeter = sources * 2 * (finger_width + DIFFUSION_LENGTH)
    return (
        f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={finger_width * fingers:.4g}u"
        f" l={length:g}u ng={fingers} ad={drain_area:.4g}p as={source_area:.4g}p"
        f" pd={drain_perimeter:.4g}u ps={source_perimeter:.4g}u"
    )


def bias_source(name, drain, fingers):
    return mosfet(name, drain, "VBN", "VSS", "VSS", "nmos",
                  SIZES["bias_finger_width"], fingers, SIZES["bias_finger_length"])


def capacitor(name, plus, minus, side):
    return f"X{name} {plus} {minus} cap_cmim w={side:g}u l={side:g}u"


def resistor(name, plus, minus, kind, width, length):
    return f"X{name} {plus} {minus} VSS {kind} w={width:g}u l={length:g}u b=0"


def opamp():
    s = SIZES
    lines = [
        "* Umaveld opamp, two stages with Miller compensation (written out by tools/ota_cells.py)",
        ".subckt opamp SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 VBN P1 P1B VDD VSS",
        "",
        "* input pair, four units a side, 20 um^2 a side for offset",
    ]
    for unit in "abcd":
        lines.append(mosfet(f"M1{unit}", "FN", "SP", "TAIL", "VSS", "nmos", s["input_width"], 1, s["input_length"]))
    for unit in "abcd":
        lines.append(mosfet(f"M2{unit}", "FP", "SN", "TAIL", "VSS", "nmos", s["input_width"], 1, s["input_length"]))

    tail_cascode = (s["tail_cascode_finger_width"], s["tail_cascode_fingers"], s["tail_cascode_length"])
    lines += [
        "",
        f"* tail, {s['tail_fingers']} bias fingers",
        bias_source("M0", "TC", s["tail_fingers"]),
        "* tail cascode, so that the summing-node common mode moves the tail current less",
        mosfet("M0C", "TAIL", "VTC", "TC", "VSS", "nmos", *tail_cascode),
    ]

    load = (s["load_finger_width"], s["load_fingers"], s["load_length"])
    cascode = (s["cascode_finger_width"], s["cascode_fingers"], s["cascode_length"])
    load_ratio = s["load_fingers"] // s["cmfb1_replica_fingers"]
    lines += [
        "",
        f"* folding sources on VCMFB1, {load_ratio} times the cmfb1 replica",
        mosfet("M3", "FP", "VCMFB1", "VDD", "VDD", "pmos", *load),
        mosfet("M4", "FN", "VCMFB1", "VDD", "VDD", "pmos", *load),
        "* folding cascodes",
        mosfet("M5", "O1P", "VPC", "FP", "VDD", "pmos", *cascode),
        mosfet("M6", "O1N", "VPC", "FN", "VDD", "pmos", *cascode),
    ]

    sink_cascode = (s["sink_cascode_finger_width"], s["sink_cascode_fingers"], s["sink_cascode_length"])
    lines += [
        f"* Folded-branch sinks, {s['sink_fingers']} bias fingers, and their cascodes. One finger more than",
        "* the nominal balance with the tail, because the tail runs below the bias diode's VDS.",
        mosfet("M15", "O1P", "VNC", "BP", "VSS", "nmos", *sink_cascode),
        mosfet("M16", "O1N", "VNC", "BN", "VSS", "nmos", *sink_cascode),
        bias_source("M9", "BP", s["sink_fingers"]),
        bias_source("M10", "BN", s["sink_fingers"]),
    ]

    pmos_bias = (s["pmos_bias_width"], 1, s["pmos_bias_length"])
    lines += [
        "",
        "* cascode biases, small diodes leave about 0.25 V across each current source",
        bias_source("M7", "VPC", s["cascode_bias_fingers"]),
        mosfet("M8", "VPC", "VPC", "VDD", "VDD", "pmos", *pmos_bias),
        mosfet("M17", "VNC", "VPC", "VDD", "VDD", "pmos", *pmos_bias),
        mosfet("M18", "VNC", "VNC", "VSS", "VSS", "nmos",
               s["sink_cascode_diode_width"], 1, s["sink_cascode_diode_length"]),
        mosfet("M19", "VTC", "VPC", "VDD", "VDD", "pmos", *pmos_bias),
        mosfet("M20", "VTC", "VTC", "VSS", "VSS", "nmos",
               s["tail_cascode_diode_width"], 1, s["tail_cascode_diode_length"]),
    ]

    second_stage = (s["second_stage_finger_width"], s["second_stage_fingers"], s["second_stage_length"])
    second_sink = (s["second_sink_finger_width"], s["second_sink_fingers"], s["second_sink_length"])
    sink_ratio = s["second_sink_fingers"] // s["cmfb2_replica_fingers"]
    lines += [
        "",
        "* second stage, M11/M13 short for a small C1, wide enough to put VREF1 near 0.65 V",
        mosfet("M11", "OUTP", "O1P", "VDD", "VDD", "pmos", *second_stage),
        mosfet("M13", "OUTN", "O1N", "VDD", "VDD", "pmos", *second_stage),
        f"* current sources, {sink_ratio} times the cmfb2 replica",
        mosfet("M12", "OUTP", "VCMFB2", "VSS", "VSS", "nmos", *second_sink),
        mosfet("M14", "OUTN", "VCMFB2", "VSS", "VSS", "nmos", *second_sink),
    ]

    miller_pf = MIM_FF_PER_UM2 * s["miller_cap_side"] ** 2 / 1000
    zero_resistor = ("rsil", s["zero_resistor_width"], s["zero_resistor_length"])
    lines += [
        "",
        f"* Miller compensation, Cc {miller_pf:.2f} pF, Rz {s['zero_resistor_length']} squares or about 1.5 over gm11",
        capacitor("Cc1", "OUTP", "Z1", s["miller_cap_side"]),
        capacitor("Cc2", "OUTN", "Z2", s["miller_cap_side"]),
        resistor("Rz1", "Z1", "O1P", *zero_resistor),
        resistor("Rz2", "Z2", "O1N", *zero_resistor),
    ]

    lines += [
        "",
        "* stage-1 reset in phase 1, under 10 kohm at ss_cold",
        mosfet("MR1", "O1P", "P1", "O1N", "VSS", "nmos", s["reset_nmos_width"], 1, s["reset_length"]),
        mosfet("MR2", "O1P", "P1B", "O1N", "VDD", "pmos", s["reset_pmos_width"], 1, s["reset_length"]),
        "",
        "* estimated wire load",
        "Cw1p O1P VSS 10f",
        "Cw1n O1N VSS 10f",
        "Cwop OUTP VSS 20f",
        "Cwon OUTN VSS 20f",
        ".ends opamp",
    ]
    return lines


def cmfb1():
    s = SIZES
    pair = (s["cmfb1_pair_finger_width"], s["cmfb1_pair_fingers"], s["cmfb1_pair_length"])
    replica = (s["load_finger_width"], s["cmfb1_replica_fingers"], s["load_length"])
    cascode = (s["cascode_finger_width"], s["cmfb1_cascode_fingers"], s["cascode_length"])
    return [
        "* Umaveld stage-1 common-mode feedback (written out by tools/ota_cells.py)",
        ".subckt cmfb1 O1P O1N VREF1 VCMFB1 VBN VDD VSS",
        "",
        "* split pairs, O1P and O1N each against VREF1",
        mosfet("MA1", "NX", "O1P", "SA", "VSS", "nmos", *pair),
        mosfet("MA2", "VCMFB1", "VREF1", "SA", "VSS", "nmos", *pair),
        mosfet("MB1", "NX", "O1N", "SB", "VSS", "nmos", *pair),
        mosfet("MB2", "VCMFB1", "VREF1", "SB", "VSS", "nmos", *pair),
        "",
        f"* tails, {s['cmfb1_tail_fingers']} bias fingers each",
        bias_source("MTA", "SA", s["cmfb1_tail_fingers"]),
        bias_source("MTB", "SB", s["cmfb1_tail_fingers"]),
        "",
        "* replica of the folding sources and their cascodes",
        mosfet("MD", "ND", "VCMFB1", "VDD", "VDD", "pmos", *replica),
        mosfet("MDC", "VCMFB1", "VPC", "ND", "VDD", "pmos", *cascode),
        "* the same load on the other drains, so that both halves of each pair see equal drain voltages",
        mosfet("MX", "NXD", "NX", "VDD", "VDD", "pmos", *replica),
        mosfet("MXC", "NX", "VPC", "NXD", "VDD", "pmos", *cascode),
        "",
        "* cascode bias, a quarter of the opamp's",
        bias_source("MPN", "VPC", 1),
        mosfet("MPP", "VPC", "VPC", "VDD", "VDD", "pmos", s["pmos_bias_width"], 1, 4 * s["pmos_bias_length"]),
        ".ends cmfb1",
    ]


def cmfb2():
    s = SIZES
    detector = ("rhigh", s["detector_resistor_width"], s["detector_resistor_length"])
    pair = (s["cmfb2_pair_finger_width"], s["cmfb2_pair_fingers"], s["cmfb2_pair_length"])
    load = (s["cmfb2_load_finger_width"], s["cmfb2_load_fingers"], s["cmfb2_load_length"])
    return [
        "* Umaveld stage-2 common-mode feedback (written out by tools/ota_cells.py)",
        ".subckt cmfb2 OUTP OUTN VOCM VCMFB2 VBN VDD VSS",
        "",
        "* detector, 260 kohm a side (50 times the output resistance), bypassed by MIM",
        resistor("Rdp", "OUTP", "CMD", *detector),
        resistor("Rdn", "OUTN", "CMD", *detector),
        capacitor("Cdp", "OUTP", "CMD", s["detector_cap_side"]),
        capacitor("Cdn", "OUTN", "CMD", s["detector_cap_side"]),
        "",
        "* lightly degenerated pair, detector to VCMFB2 gain about 0.8",
        mosfet("MC1", "DA", "CMD", "SC1", "VSS", "nmos", *pair),
        mosfet("MC2", "DB", "VOCM", "SC2", "VSS", "nmos", *pair),
        resistor("Rdeg", "SC1", "SC2", "rhigh", s["degeneration_width"], s["degeneration_length"]),
        bias_source("MT1", "SC1", s["cmfb2_tail_fingers"]),
        bias_source("MT2", "SC2", s["cmfb2_tail_fingers"]),
        "",
        "* diode loads, detector side mirrored into the replica",
        mosfet("MLA", "DA", "DA", "VDD", "VDD", "pmos", *load),
        mosfet("MLB", "DB", "DB", "VDD", "VDD", "pmos", *load),
        mosfet("MM", "VCMFB2", "DA", "VDD", "VDD", "pmos",
               s["cmfb2_load_finger_width"], s["cmfb2_mirror_fingers"], s["cmfb2_load_length"]),
        "",
        "* replica of M12/M14",
        mosfet("MD", "VCMFB2", "VCMFB2", "VSS", "VSS", "nmos",
               s["cmfb2_replica_finger_width"], s["cmfb2_replica_fingers"], s["second_sink_length"]),
        ".ends cmfb2",
    ]


def bias():
    s = SIZES
    return [
        "* Umaveld bias: input diode and the replica of M11 (written out by tools/ota_cells.py)",
        ".subckt bias IBIAS VBN VREF1 VDD VSS",
        "",
        f"* input diode, {s['bias_diode_fingers']} fingers at 5 uA",
        mosfet("MN0", "IBIAS", "IBIAS", "VSS", "VSS", "nmos",
               s["bias_finger_width"], s["bias_diode_fingers"], s["bias_finger_length"]),
        resistor("Rbn", "IBIAS", "VBN", "rsil", s["bias_resistor_width"], s["bias_resistor_length"]),
        "",
        f"* replica of M11 at a tenth of its width and current, {s['replica_fingers']} bias fingers",
        bias_source("MN1", "NR", s["replica_fingers"]),
        "* Diode-connected cascode. It drops the leg's drain one VGS below VREF1, where the",
        "* cmfb2 legs that set M12 also sit, so that I2 and M12 drift together over corners.",
        mosfet("MN1C", "VREF1", "VREF1", "NR", "VSS", "nmos",
               s["replica_cascode_finger_width"], s["replica_cascode_fingers"], s["replica_cascode_length"]),
        mosfet("MP1", "VREF1", "VREF1", "VDD", "VDD", "pmos",
               s["second_stage_finger_width"], s["second_stage_fingers"] // 10, s["second_stage_length"]),
        ".ends bias",
    ]


CELLS = {"opamp": opamp, "cmfb1": cmfb1, "cmfb2": cmfb2, "bias": bias}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "cells")
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in CELLS.items():
        (folder / f"{name}.sp").write_text("\n".join(cell()) + "\n")


if __name__ == "__main__":
    main()
