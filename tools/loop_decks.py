#!/usr/bin/env python3
"""Writes the testbenches loopgain.sp and noise.sp into benches/ (or into the folder given)."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# {vdd} is left for signoff to fill in
SOURCES = """\
* supply and references
VDD VDD 0 {vdd}
IB VDD IBIAS 20u
RIB VDD IBIAS 1meg
VOCMS OCMS 0 0.6
ROCM OCMS VOCM 100
VICMS ICMS 0 0.8
RICM ICMS VICM 100
XCDI VICM 0 cap_cmim w=36.5u l=36.5u
XCDO VOCM 0 cap_cmim w=36.5u l=36.5u
XCDR VREF1 VDD cap_cmim w=36.5u l=36.5u

* inputs, 0.6 V common mode from 200 ohm a side
VINPS INPS 0 0.6
VINNS INNS 0 0.6
RINP INPS INP 200
RINN INNS INN 200

* phase lines, frozen in phase 2 unless altered
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1D P1D 0 0
VP1DB P1DB 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0
"""

SAMPLER = """\
* ADC sampler, closed in phase 2
XADC OUTP OUTN P2 AP AN adc_sampler
"""


def stage(opamp_plus, network_plus, network_minus, cm1_opamp, cm1_cmfb, cm2_opamp, cm2_cmfb):
    return f"""\
* the stage around its ota, with the loops opened by 0 V sources
XB IBIAS VBN VREF1 VDD 0 bias
XO {opamp_plus} SN OUTP OUTN VOCM VREF1 VBN P1 P1B {cm1_cmfb} {cm1_opamp} {cm2_cmfb} {cm2_opamp} VDD 0 ota
XS INP INN {network_plus} {network_minus} OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD 0 scnet
"""


def hold(plus, minus, note):
    return f"""\
* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
{note}
RFP OUTP {plus} 1g noisy=0
RFN OUTN {minus} 1g noisy=0
RHP HP {plus} 1g noisy=0
RHN HN {minus} 1g noisy=0
VHP HP 0 1.0
VHN HN 0 1.0
"""


# Loop gain

BREAKS = """\
* breaks: the opamp side is the + node of each source, current injected there
VLP SP SAP dc 0 ac 0
VLN SN SAN dc 0 ac 0
ILP 0 SP dc 0 ac 0
ILN 0 SN dc 0 ac 0
VL1 CM1B CM1A dc 0 ac 0
IL1 0 CM1B dc 0 ac 0
VL2 CM2B CM2A dc 0 ac 0
IL2 0 CM2B dc 0 ac 0
"""

LOOPGAIN_HOLD_NOTE = """\
* They sit on the network side of the break, so the loop they close is the
* one measured. 1 Gohm keeps the error from the input pair's gate current
* near 1 mV, where 1 Tohm would move the summing nodes by volts."""

# Injection into each loop: AC weights of the break sources, the node voltages
# on the far and the opamp side of the break, and the current through it
INJECTIONS = {
    "differential": {
        "voltage": [("VLP", 0.5), ("VLN", -0.5)],
        "current": [("ILP", 0.5), ("ILN", -0.5)],
        "far_side": "(v(SAP)-v(SAN))",
        "opamp_side": "(v(SP)-v(SN))",
        "through": "(i(VLP)-i(VLN))",
    },
    "cm1": {
        "voltage": [("VL1", 1)],
        "current": [("IL1", 1)],
        "far_side": "v(CM1A)",
        "opamp_side": "v(CM1B)",
        "through": "i(VL1)",
    },
    "cm2": {
        "voltage": [("VL2", 1)],
        "current": [("IL2", 1)],
        "far_side": "v(CM2A)",
        "opamp_side": "v(CM2B)",
        "through": "i(VL2)",
    },
}

# Levels of VP1, VP1B, VP1D, VP1DB, VP2 and VP2B in each phase
PHASES = {
    1: ("$&vddv", "0", "$&vddv", "0", "0", "$&vddv"),
    2: ("0", "$&vddv", "0", "$&vddv", "$&vddv", "0"),
}

# Runs in order: loop, phase, VHP and VHN (None keeps the previous), printed names, label.
# A loop left without a crossing prints -1 for both figures.
RUNS = [
    ("differential", 2, (1.0, 1.0), "pm_diff_deg", "ugf_diff_mhz", "differential loop, phase 2, zero output"),
    ("differential", 2, (0.75, 1.25), "pm_diff_deg", "ugf_diff_pos_mhz", "differential loop, plus full scale"),
    ("differential", 2, (1.25, 0.75), "pm_diff_deg", "ugf_diff_neg_mhz", "differential loop, minus full scale"),
    ("cm1", 2, (1.0, 1.0), "pm_cm1_deg", "ugf_cm1_ph2_mhz", "stage-1 common-mode loop, phase 2"),
    ("cm1", 1, None, "pm_cm1_deg", "ugf_cm1_ph1_mhz", "stage-1 common-mode loop, phase 1"),
    ("cm2", 1, None, "pm_cm2_deg", "ugf_cm2_ph1_mhz", "stage-2 common-mode loop, phase 1"),
    ("cm2", 2, None, "pm_cm2_deg", "ugf_cm2_ph2_mhz", "stage-2 common-mode loop, phase 2"),
]


def set_ac(sources):
    return "".join(f"alter {source} ac={weight:g}\n" for source, weight in sources)


def clear_ac(sources):
    return "".join(f"alter {source} ac=0\n" for source, _ in sources)


def measurement(run_index, loop, phase, hold_levels, margin_name, crossing_name, label):
    injection = INJECTIONS[loop]
    text = f"\n* {label}\n"
    for source, level in zip(("VP1", "VP1B", "VP1D", "VP1DB", "VP2", "VP2B"), PHASES[phase]):
        text += f"alter {source} dc={level}\n"
    if hold_levels:
        text += f"alter VHP dc={hold_levels[0]}\nalter VHN dc={hold_levels[1]}\n"

    # Middlebrook's double injection, voltage then current. Each run adds two
    # AC plots, so the voltage result of this run is in plot ac(2n+1).
    text += set_ac(injection["voltage"])
    text += "ac dec 20 1 10g\n"
    text += f"let tv = -{injection['far_side']}/{injection['opamp_side']}\n"
    text += clear_ac(injection["voltage"])
    text += set_ac(injection["current"])
    text += "ac dec 20 1 10g\n"
    text += f"let ina = {injection['through']}\n"
    text += f"let tv2 = ac{2 * run_index + 1}.tv\n"
    text += "let ti = ina/(1-ina)\n"
    text += clear_ac(injection["current"])

    text += f"""\
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0 = tdb[0]
let fc = -1
let pc = 0
if (t0 > 0)
  meas ac fc when tdb=0 fall=1
  if (fc > 0)
    meas ac pc find tph at=fc
    let pm = 180 + pc
    let pm = pm - 360*floor((pm + 180)/360)
    let fmhz = fc/1e6
  else
    let pm = -1
    let fmhz = -1
  end
else
  let pm = -1
  let fmhz = -1
end
echo "{margin_name} = $&pm"
echo "{crossing_name} = $&fmhz"
"""
    return text


def loopgain():
    control = """
.control
save SP SN SAP SAN OUTP OUTN CM1A CM1B CM2A CM2B vlp#branch vln#branch vl1#branch vl2#branch
let vddv = @VDD[dc]
"""
    for run_index, run in enumerate(RUNS):
        control += measurement(run_index, *run)
    control += ".endc\n.end\n"
    return (
        "Umaveld loopgain: loop gain of the stage frozen in each phase, Middlebrook's double injection"
        " (written out by tools/loop_decks.py)\n"
        + ".include ../cells/ota.sp\n.include adc_sampler.sp\n\n"
        + SOURCES
        + "\n" + stage("SP", "SAP", "SAN", "CM1B", "CM1A", "CM2B", "CM2A")
        + "\n" + BREAKS
        + "\n" + hold("SAP", "SAN", LOOPGAIN_HOLD_NOTE)
        + "\n" + SAMPLER
        + control
    )


# Noise

NOISE_HOLD_NOTE = """\
* They are noiseless because the stage has no such resistors. 1 Gohm keeps
* the error from the input pair's gate current near 1 mV, where 1 Tohm would
* move the summing nodes by volts."""

NOISE_CONTROL = """
.control
noise v(OUTP,OUTN) VNI lin 2 1meg 1.01meg
setplot noise1
let vnin = inoise_spectrum[0]
if (vnin > 0)
  let vn_nv = vnin*1e9
  echo "vn_nv = $&vn_nv"
else
  echo "no input noise found at 1 MHz; vn_nv not printed"
end
.endc
.end
"""


def noise():
    return (
        "Umaveld noise: stage frozen in phase 2, referred to the opamp input"
        " (written out by tools/loop_decks.py)\n"
        + ".include ../cells/ota.sp\n.include adc_sampler.sp\n\n"
        + SOURCES
        + "\n" + stage("SPI", "SP", "SN", "CM1", "CM1", "CM2", "CM2")
        + "\n* noise input, in series with the opamp's SP input\nVNI SPI SP dc 0 ac 0\n"
        + "\n" + hold("SP", "SN", NOISE_HOLD_NOTE)
        + "\n" + SAMPLER
        + NOISE_CONTROL
    )


DECKS = {"loopgain": loopgain, "noise": noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "benches")
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)
    for name, deck in DECKS.items():
        (folder / f"{name}.sp").write_text(deck())


if __name__ == "__main__":
    main()
