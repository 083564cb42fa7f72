#!/usr/bin/env python3
"""Writes the testbenches loopgain.sp and noise.sp into benches/ (or into the folder given)."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# {vdd} is left for signoff to fill in. The phase lines and the hold levels are shared by every copy.
SHARED = """\
* supply, references and inputs, shared through each copy's own resistors
VDD VDD 0 {vdd}
VOCMS OCMS 0 0.6
VICMS ICMS 0 0.8
VINPS INPS 0 0.6
VINNS INNS 0 0.6
VHP HP 0 1.0
VHN HN 0 1.0

* phase lines, frozen in phase 2 unless altered
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1D P1D 0 0
VP1DB P1DB 0 {vdd}
VP2 P2 0 {vdd}
VP2B P2B 0 0
"""

# ADC front ends, closed in phase 2
SAMPLERS = {
    "boot": "XADC{t} OUTP{t} OUTN{t} P2 AP{t} AN{t} adc_sampler",
    "gate": "XADC{t} OUTP{t} OUTN{t} P2 P2B AP{t} AN{t} VDD adc_sampler_tg",
}


def stage(t, opamp_plus, network_plus, network_minus, cm1_opamp, cm1_cmfb, cm2_opamp, cm2_cmfb):
    """One copy of the stage; t names its nets and devices apart from the other copies."""
    return f"""\
* bias and references, 20 uA from 1 Mohm, 100 ohm to VOCM and VICM, 200 ohm a side at the input
IB{t} VDD IBIAS{t} 20u
RIB{t} VDD IBIAS{t} 1meg
ROCM{t} OCMS VOCM{t} 100
RICM{t} ICMS VICM{t} 100
XCDI{t} VICM{t} 0 cap_cmim w=36.5u l=36.5u
XCDO{t} VOCM{t} 0 cap_cmim w=36.5u l=36.5u
XCDR{t} VREF1{t} VDD cap_cmim w=36.5u l=36.5u
RINP{t} INPS INP{t} 200
RINN{t} INNS INN{t} 200

* the stage around its ota, with the loops opened by 0 V sources
XB{t} IBIAS{t} VBN{t} VREF1{t} VDD 0 bias
XO{t} {opamp_plus} SN{t} OUTP{t} OUTN{t} VOCM{t} VREF1{t} VBN{t} P1 P1B {cm1_cmfb} {cm1_opamp} {cm2_cmfb} {cm2_opamp} DRVP{t} DRVN{t} VDD 0 ota
XS{t} INP{t} INN{t} {network_plus} {network_minus} OUTP{t} OUTN{t} VICM{t} P1 P1B P1D P1DB P2 P2B VDD 0 scnet

* The driven sink gates float in a frozen phase 2. 10 Mohm to VCMFB2 stands for their refresh in
* phase 1 and sets their DC level, and is an open circuit at every frequency of the loops.
RDP{t} DRVP{t} {cm2_opamp} 10meg noisy=0
RDN{t} DRVN{t} {cm2_opamp} 10meg noisy=0
"""


def hold(t, plus, minus):
    return f"""\
RFP{t} OUTP{t} {plus} 1g noisy=0
RFN{t} OUTN{t} {minus} 1g noisy=0
RHP{t} HP {plus} 1g noisy=0
RHN{t} HN {minus} 1g noisy=0
"""


HOLD_NOTE = """\
* DC hold of the floating summing nodes in phase 2. Equal resistors to the
* output and to VHP/VHN set the input at 0.8 V and OUTP - OUTN = VHN - VHP.
"""


# Loop gain

def breaks(t):
    return f"""\
* breaks: the opamp side is the + node of each source, current injected there
VLP{t} SP{t} SAP{t} dc 0 ac 0
VLN{t} SN{t} SAN{t} dc 0 ac 0
ILP{t} 0 SP{t} dc 0 ac 0
ILN{t} 0 SN{t} dc 0 ac 0
VL1{t} CM1B{t} CM1A{t} dc 0 ac 0
IL1{t} 0 CM1B{t} dc 0 ac 0
VL2{t} CM2B{t} CM2A{t} dc 0 ac 0
IL2{t} 0 CM2B{t} dc 0 ac 0
"""


LOOPGAIN_HOLD_NOTE = """\
* They sit on the network side of the break, so the loop they close is the
* one measured. 1 Gohm keeps the error from the input pair's gate current
* near 1 mV, where 1 Tohm would move the summing nodes by volts.
"""

# Injection into each loop: AC weights of the break sources, the node voltages
# on the far and the opamp side of the break, and the current through it
INJECTIONS = {
    "differential": {
        "voltage": [("VLP{t}", 0.5), ("VLN{t}", -0.5)],
        "current": [("ILP{t}", 0.5), ("ILN{t}", -0.5)],
        "far_side": "(v(SAP{t})-v(SAN{t}))",
        "opamp_side": "(v(SP{t})-v(SN{t}))",
        "through": "(i(VLP{t})-i(VLN{t}))",
    },
    "cm1": {
        "voltage": [("VL1{t}", 1)],
        "current": [("IL1{t}", 1)],
        "far_side": "v(CM1A{t})",
        "opamp_side": "v(CM1B{t})",
        "through": "i(VL1{t})",
    },
    "cm2": {
        "voltage": [("VL2{t}", 1)],
        "current": [("IL2{t}", 1)],
        "far_side": "v(CM2A{t})",
        "opamp_side": "v(CM2B{t})",
        "through": "i(VL2{t})",
    },
}

# Levels of VP1, VP1B, VP1D, VP1DB, VP2 and VP2B in each phase
PHASES = {
    1: ("$&vddv", "0", "$&vddv", "0", "0", "$&vddv"),
    2: ("0", "$&vddv", "0", "$&vddv", "$&vddv", "0"),
}

# VHP and VHN, which hold the outputs in phase 2, and VINPS and VINNS for each signal
OUTPUT_HOLD = {"zero": (1.0, 1.0), "pos": (0.75, 1.25), "neg": (1.25, 0.75)}
INPUT = {"zero": (0.6, 0.6), "pos": (0.725, 0.475), "neg": (0.475, 0.725)}

# Runs in order: loop, phase, signal, printed names, label.
# Phase 2 holds the outputs at the signal. In phase 1 the output and O1 resets
# short each pair, so a full-scale signal there is the input that the bottom
# plates sample through P1D, and the outputs stay at zero.
# A loop left without a crossing prints -1 for both figures.
RUNS = [
    ("differential", 2, "zero", "pm_diff_deg", "ugf_diff", "differential loop, phase 2, zero output"),
    ("differential", 2, "pos", "pm_diff_deg", "ugf_diff_pos", "differential loop, plus full scale"),
    ("differential", 2, "neg", "pm_diff_deg", "ugf_diff_neg", "differential loop, minus full scale"),
    ("cm1", 2, "zero", "pm_cm1_deg", "ugf_cm1_ph2", "stage-1 common-mode loop, phase 2"),
    ("cm1", 2, "pos", "pm_cm1_deg", "ugf_cm1_ph2_pos", "stage-1 common-mode loop, phase 2, plus full scale"),
    ("cm1", 2, "neg", "pm_cm1_deg", "ugf_cm1_ph2_neg", "stage-1 common-mode loop, phase 2, minus full scale"),
    ("cm1", 1, "zero", "pm_cm1_deg", "ugf_cm1_ph1", "stage-1 common-mode loop, phase 1"),
    ("cm1", 1, "pos", "pm_cm1_deg", "ugf_cm1_ph1_pos", "stage-1 common-mode loop, phase 1, sampling plus full scale"),
    ("cm1", 1, "neg", "pm_cm1_deg", "ugf_cm1_ph1_neg", "stage-1 common-mode loop, phase 1, sampling minus full scale"),
    ("cm2", 1, "zero", "pm_cm2_deg", "ugf_cm2_ph1", "stage-2 common-mode loop, phase 1"),
    ("cm2", 1, "pos", "pm_cm2_deg", "ugf_cm2_ph1_pos", "stage-2 common-mode loop, phase 1, sampling plus full scale"),
    ("cm2", 1, "neg", "pm_cm2_deg", "ugf_cm2_ph1_neg", "stage-2 common-mode loop, phase 1, sampling minus full scale"),
    ("cm2", 2, "zero", "pm_cm2_deg", "ugf_cm2_ph2", "stage-2 common-mode loop, phase 2"),
    ("cm2", 2, "pos", "pm_cm2_deg", "ugf_cm2_ph2_pos", "stage-2 common-mode loop, phase 2, plus full scale"),
    ("cm2", 2, "neg", "pm_cm2_deg", "ugf_cm2_ph2_neg", "stage-2 common-mode loop, phase 2, minus full scale"),
]


def set_ac(sources):
    return "".join(f"alter {source} ac={weight:g}\n" for source, weight in sources)


def clear_ac(sources):
    return "".join(f"alter {source} ac=0\n" for source, _ in sources)


def named(value, t):
    """An injection entry with the copy's suffix in every net and source name."""
    if isinstance(value, str):
        return value.format(t=t)
    return [(source.format(t=t), weight) for source, weight in value]


def levels(phase, signal):
    """VHP, VHN, VINPS and VINNS for a run."""
    if phase == 2:
        return OUTPUT_HOLD[signal] + INPUT["zero"]
    return OUTPUT_HOLD["zero"] + INPUT[signal]


def measurement(run_index, loop, phase, signal, margin_name, crossing_name, label):
    injections = {t: {key: named(value, t) for key, value in INJECTIONS[loop].items()} for t in SAMPLERS}
    text = f"\n* {label}\n"
    for source, level in zip(("VP1", "VP1B", "VP1D", "VP1DB", "VP2", "VP2B"), PHASES[phase]):
        text += f"alter {source} dc={level}\n"
    for source, level in zip(("VHP", "VHN", "VINPS", "VINNS"), levels(phase, signal)):
        text += f"alter {source} dc={level}\n"

    # Middlebrook's double injection, voltage then current. Each run adds two
    # AC plots, so the voltage result of this run is in plot ac(2n+1). The
    # copies share only ideal sources, so both are injected in the same sweep.
    for injection in injections.values():
        text += set_ac(injection["voltage"])
    text += "ac dec 20 1 10g\n"
    for t, injection in injections.items():
        text += f"let tv{t} = -{injection['far_side']}/{injection['opamp_side']}\n"
    for injection in injections.values():
        text += clear_ac(injection["voltage"])
    for injection in injections.values():
        text += set_ac(injection["current"])
    text += "ac dec 20 1 10g\n"
    for injection in injections.values():
        text += clear_ac(injection["current"])

    for t, injection in injections.items():
        text += f"""\
* {t} front end
let ina = {injection['through']}
let tv2 = ac{2 * run_index + 1}.tv{t}
let ti = ina/(1-ina)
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
echo "{crossing_name}_{t}_mhz = $&fmhz"
"""
        # the datasheet's loop-gain curve
        if run_index == 0 and t == "boot":
            text += "set wr_singlescale\nset wr_vecnames\nwrdata loopgain_diff.dat tdb tph\n"
    return text


def drive_offset(copies):
    """Control lines that print the largest offset of a driven sink gate from VCMFB2, after an operating point."""
    text = "let drive = vector(%d)\n" % (2 * len(copies))
    for index, (t, vcmfb2) in enumerate(copies):
        text += f"let drive[{2 * index}] = abs(v(DRVP{t}) - v({vcmfb2}))\n"
        text += f"let drive[{2 * index + 1}] = abs(v(DRVN{t}) - v({vcmfb2}))\n"
    text += "let drv_offset_mv = 1e3*vecmax(drive)\necho \"drv_offset_mv = $&drv_offset_mv\"\n"
    return text


def loopgain():
    saved = " ".join(f"SP{t} SN{t} SAP{t} SAN{t} CM1A{t} CM1B{t} CM2A{t} CM2B{t} DRVP{t} DRVN{t} "
                     f"vlp{t}#branch vln{t}#branch vl1{t}#branch vl2{t}#branch" for t in SAMPLERS)
    control = f"""
* Every AC sweep redoes the operating point, and the plain Newton start fails on this circuit before
* gmin stepping finds it. Going to gmin stepping at once took a sixth off the run at ss_cold and
* left every figure the same.
.options noopiter

.control
save {saved}
let vddv = @VDD[dc]
"""
    control += "op\n" + drive_offset([(t, f"CM2B{t}") for t in SAMPLERS])
    for run_index, run in enumerate(RUNS):
        control += measurement(run_index, *run)
    control += ".endc\n.end\n"

    copies = ""
    for t, sampler in SAMPLERS.items():
        copies += f"\n* Stage into the {t} ADC front end\n"
        copies += stage(t, f"SP{t}", f"SAP{t}", f"SAN{t}", f"CM1B{t}", f"CM1A{t}", f"CM2B{t}", f"CM2A{t}")
        copies += "\n" + breaks(t)
        copies += "\n" + HOLD_NOTE + LOOPGAIN_HOLD_NOTE + hold(t, f"SAP{t}", f"SAN{t}")
        copies += sampler.format(t=t) + "\n"
    return (
        "Umaveld loopgain: loop gain of the stage frozen in each phase, Middlebrook's double injection,"
        " with each ADC front end (written out by tools/loop_decks.py)\n"
        + ".include ../cells/ota.sp\n.include adc_sampler.sp\n\n"
        + SHARED
        + copies
        + control
    )


# Noise

NOISE_HOLD_NOTE = """\
* They are noiseless because the stage has no such resistors. 1 Gohm keeps
* the error from the input pair's gate current near 1 mV, where 1 Tohm would
* move the summing nodes by volts.
"""

NOISE_CONTROL = """
.control
{offset}noise v(OUTPboot,OUTNboot) VNIboot lin 2 1meg 1.01meg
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
    t = "boot"
    return (
        "Umaveld noise: stage frozen in phase 2, referred to the opamp input"
        " (written out by tools/loop_decks.py)\n"
        + ".include ../cells/ota.sp\n.include adc_sampler.sp\n\n"
        + SHARED
        + f"\n* Stage into the {t} ADC front end\n"
        + stage(t, f"SPI{t}", f"SP{t}", f"SN{t}", f"CM1{t}", f"CM1{t}", f"CM2{t}", f"CM2{t}")
        + f"\n* noise input, in series with the opamp's SP input\nVNI{t} SPI{t} SP{t} dc 0 ac 0\n"
        + "\n" + HOLD_NOTE + NOISE_HOLD_NOTE + hold(t, f"SP{t}", f"SN{t}")
        + SAMPLERS[t].format(t=t) + "\n"
        + NOISE_CONTROL.format(offset="op\n" + drive_offset([(t, f"CM2{t}")]))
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
