#!/usr/bin/env python3
"""Model bench: characterises the stage at the run's corner, then compares the real-number model with the transistors."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))

import settling  # noqa: E402
from loop_decks import SAMPLERS, SHARED, drive_offset, hold, stage  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "umaveld_model.sv", ROOT / "model" / "umaveld_model_tb.sv"]
PARAMETER_FILE = "umaveld_model_params.svh"

# Full scale is 0.5 V differential at the output, so the step runs from -0.5 to +0.5 V
FULL_SCALE = 0.5
SMALL_STEP = 0.02
MODEL_STEP_NS = 0.01
FEEDBACK_CAPACITOR = 0.5e-12

# Clocks of every transient, 50% points in ns. CK1 falls 0.2 ns before CK2 rises and rises 0.2 ns
# after CK2 falls, with 100 ps edges, as in the settling testbench.
PERIOD_NS = 50.0
EDGE_NS = 0.1
GAP_NS = 0.2
CK2_HIGH_NS = 24.0

# Transistor step: one short phase 1 after the operating point, a phase 2 at minus full scale, an
# ordinary phase 1, then the compared phase 2 held for HELD_NS
FIRST_CK2_NS = 5.05
STEP_CK2_NS = FIRST_CK2_NS + PERIOD_NS
HELD_NS = 50.0

# Frozen phase-2 steps: large step first, small step near plus full scale after it
LARGE_AT_NS = 1.0
SMALL_AT_NS = 26.0
FROZEN_END_NS = 46.0

# Noise is integrated from below the SNDR record's bin width (4.9 kHz)
NOISE_FROM_HZ = 1e3
NOISE_TO_HZ = 10e9

# Band where the feedback factor is read from the loop gain against the open-loop gain
BETA_FROM_HZ = 1e6
BETA_TO_HZ = 10e6

# Model runs, the record as the testbench writes it
SNDR_SAMPLES = 4096
SNDR_CYCLES = 2047
MODEL_SEED = 1


class BenchError(Exception):
    pass


# ngspice

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                        r"^Undefined parameter|Unable to open input file|\bmeas\w*\b.*\bfailed\b|"
                        r"^Too (few|many) parameters for subcircuit", re.I | re.M)


def environment_files():
    names = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set; run the bench through signoff")
        names[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not names[key].is_file():
            raise BenchError(f"{key} names {names[key]}, which does not exist")
    return names["SIGNOFF_DIR"], names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"]


def run_deck(folder, name, title, body, header, netlist):
    """Writes and runs one deck in the run folder. Returns its log, or stops on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"Umaveld model bench: {title}\n"
                    f".include {header}\n.include {netlist}\n"
                    f".include {ROOT / 'cells' / 'umaveld.sp'}\n.include {ROOT / 'benches' / 'adc_sampler.sp'}\n\n"
                    f"{body}\n.end\n")
    started = cpu_of_children()
    with log.open("w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot run ngspice: {error}") from None
    seconds = cpu_of_children() - started
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in ERROR_LINE.finditer(text)]
    if done.returncode != 0 or found:
        reason = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason} (see {log})")
    print(f"{name}: ngspice took {seconds:.1f} s of CPU")
    return text


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


def printed(text, names, source):
    """The values printed as 'name = number' for each of names; a missing or non-finite one stops the bench."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{source} printed no value of {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[-1]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {found[-1]}")
        values[name] = value
    return values


def read_columns(path, count):
    """A wrdata file with a header line, as columns; a short or garbled file stops the bench."""
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != count:
        raise BenchError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, expected {count} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return table.T


# Decks

FROZEN_NOTE = "* stage frozen in phase 2 into the bootstrapped ADC front end, as in the loop-gain testbench\n"

OPEN_LOOP = """
* ota with bias alone, open loop and loaded as in phase 2, as in the open-loop testbench
IBol VDD IBIASol 20u
RIBol VDD IBIASol 1meg
ROCMol OCMS VOCMol 100
XBol IBIASol VBNol VREF1ol VDD 0 bias
XOol SPol SNol OUTPol OUTNol VOCMol VREF1ol VBNol 0 VDD CM1ol CM1ol CM2ol CM2ol DRVPol DRVNol VDD 0 ota
RDPol DRVPol CM2ol 10meg
RDNol DRVNol CM2ol 10meg
EHPol HPol 0 vol='0.8+0.5*(v(OUTPol)-v(OUTNol))'
EHNol HNol 0 vol='0.8-0.5*(v(OUTPol)-v(OUTNol))'
RHPol HPol SPol 10meg
RHNol HNol SNol 10meg
VIPol IPol 0 dc 0 ac 0
VINol INol 0 dc 0 ac 0
CIPol IPol SPol 1
CINol INol SNol 1
XCAPol OUTPol 0 cap_cmim w=25.8u l=25.8u
XCANol OUTNol 0 cap_cmim w=25.8u l=25.8u
XCFPol OUTPol 0 cap_cmim w=17.3u l=17.3u
XCFNol OUTNol 0 cap_cmim w=17.3u l=17.3u
"""


def small_signal_deck():
    t = "boot"
    return (
        SHARED
        + "\n" + FROZEN_NOTE
        + stage(t, f"SP{t}", f"SAP{t}", f"SAN{t}", f"CM1{t}", f"CM1{t}", f"CM2{t}", f"CM2{t}")
        + f"""
* differential loop broken at the summing nodes, opamp side on the + node
VLP{t} SP{t} SAP{t} dc 0 ac 0
VLN{t} SN{t} SAN{t} dc 0 ac 0
ILP{t} 0 SP{t} dc 0 ac 0
ILN{t} 0 SN{t} dc 0 ac 0
"""
        + hold(t, f"SAP{t}", f"SAN{t}")
        + SAMPLERS[t].format(t=t) + "\n"
        + OPEN_LOOP
        + f"""
.control
set wr_singlescale
set wr_vecnames
let vddv = @VDD[dc]

* static output common mode in phase 2
op
let cm_error = (v(OUTP{t})+v(OUTN{t}))/2 - v(VOCM{t})
echo "cm_error_v = $&cm_error"
{drive_offset([(t, f"CM2{t}"), ("ol", "CM2ol")])}
* open-loop gain, and Middlebrook's double injection into the differential loop
alter VIPol ac=0.5
alter VINol ac=-0.5
alter VLP{t} ac=0.5
alter VLN{t} ac=-0.5
ac dec 20 1 10g
let open = v(OUTPol)-v(OUTNol)
let tv = -(v(SAP{t})-v(SAN{t}))/(v(SP{t})-v(SN{t}))
alter VIPol ac=0
alter VINol ac=0
alter VLP{t} ac=0
alter VLN{t} ac=0
alter ILP{t} ac=0.5
alter ILN{t} ac=-0.5
ac dec 20 1 10g
let ina = i(VLP{t})-i(VLN{t})
let ti = ina/(1-ina)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let open_db = db(ac1.open)
let loop_db = db(tl)
let loop_deg = 180/pi*cph(tl)
wrdata smallsignal_ac.dat open_db loop_db loop_deg
alter ILP{t} ac=0
alter ILN{t} ac=0

* noise of the outputs in phase 2, which the ADC samples
noise v(OUTP{t},OUTN{t}) VLP{t} dec 10 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}
let noise_phase2 = onoise_total
echo "noise_phase2_v = $&noise_phase2"
.endc
""")


def charge_pulses(first, second):
    """Two 10 ps current pulses, at LARGE_AT_NS and SMALL_AT_NS."""
    points = ["0 0"]
    for start, level in ((LARGE_AT_NS, first), (SMALL_AT_NS, second)):
        points += [f"{start:g}n 0", f"{start + 0.001:g}n {level:.6g}", f"{start + 0.01:g}n {level:.6g}",
                   f"{start + 0.011:g}n 0"]
    return "PWL(" + " ".join(points) + ")"


def frozen_steps_deck(beta):
    """Charge steps into the summing nodes of the frozen loop. The first moves the output from zero to about
    plus full scale, the second by about SMALL_STEP more. Before them, the noise that phase 1 leaves on the
    capacitors, referred to the output."""
    t = "boot"
    # Charge a side for a differential output step, from the nominal Cf. It comes in over 10 ps, so the
    # summing nodes jump as they do when P2 closes, and the loop is not broken.
    large = -FEEDBACK_CAPACITOR * FULL_SCALE / 2 / 10e-12
    small = -FEEDBACK_CAPACITOR * SMALL_STEP / 2 / 10e-12
    return (
        SHARED
        + "\n" + FROZEN_NOTE
        # The bench's 200 ohm input resistors stand for the driver, whose noise is not the stage's
        + stage(t, f"SP{t}", f"SP{t}", f"SN{t}", f"CM1{t}", f"CM1{t}", f"CM2{t}", f"CM2{t}")
        .replace(f"INP{t} 200\n", f"INP{t} 200 noisy=0\n").replace(f"INN{t} 200\n", f"INN{t} 200 noisy=0\n")
        + f"""
* charge into the summing nodes, opposite on the two sides
IQP{t} 0 SP{t} dc 0 ac 1 {charge_pulses(large, small)}
IQN{t} 0 SN{t} dc 0 {charge_pulses(-large, -small)}
"""
        + hold(t, f"SP{t}", f"SN{t}")
        + SAMPLERS[t].format(t=t) + "\n"
        + f"""
* Charge left on the summing nodes when P1 opens, as output volts in phase 2. The summing node's
* whole capacitance (1/beta times Cf) goes to Cf, and the bottom plates' share at the gain of two.
* The source is noiseless and only weighs the nodes.
ESAMPLE SAMPLED 0 vol='(v(SP{t})-v(SN{t}))/{beta:.6g} - (v(xs{t}.bsp)+v(xs{t}.bfp)-v(xs{t}.bsn)-v(xs{t}.bfn))'

.tran 20p {FROZEN_END_NS:g}n 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let vddv = @VDD[dc]

* phase 1
alter VP1 dc=$&vddv
alter VP1B dc=0
alter VP1D dc=$&vddv
alter VP1DB dc=0
alter VP2 dc=0
alter VP2B dc=$&vddv
noise v(SAMPLED) IQP{t} dec 10 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}
let noise_phase1 = onoise_total
echo "noise_phase1_v = $&noise_phase1"

* phase 2, the steps
alter VP1 dc=0
alter VP1B dc=$&vddv
alter VP1D dc=0
alter VP1DB dc=$&vddv
alter VP2 dc=$&vddv
alter VP2B dc=0
save v(OUTP{t}) v(OUTN{t})
run
let out = v(OUTP{t})-v(OUTN{t})
wrdata frozen.dat out
.endc
""")


def clock_pwl(edges, start_high):
    """PWL of a clock from its 50% points, with EDGE_NS edges."""
    level = "{vdd}" if start_high else "0"
    points = [f"0 {level}"]
    high = start_high
    for edge in edges:
        points.append(f"{edge - EDGE_NS / 2:.4f}n {'{vdd}' if high else '0'}")
        high = not high
        points.append(f"{edge + EDGE_NS / 2:.4f}n {'{vdd}' if high else '0'}")
    return "PWL(" + " ".join(points) + ")"


def step_clocks():
    """50% points of CK1 and CK2 in the transistor step."""
    ck2 = [FIRST_CK2_NS, FIRST_CK2_NS + CK2_HIGH_NS, STEP_CK2_NS]
    ck1 = [FIRST_CK2_NS - GAP_NS, ck2[1] + GAP_NS, STEP_CK2_NS - GAP_NS]
    return ck1, ck2


def hold_full(prefix):
    """Initial conditions that start phasegen's hold register full, as the settling testbench does."""
    nets = " ".join(f"v({prefix}xhold{stage}.net4)={{vdd}} v({prefix}xhold{stage}.net6)=0 v({prefix}xhold{stage}.net5)={{vdd}}"
                    for stage in range(4))
    return f".ic {nets}"


def phase_deck():
    """The phase generator driving the network's switches, for the CK2-to-P2 delay."""
    ck1, ck2 = step_clocks()
    return f"""
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vck1 ck1_src 0 {clock_pwl(ck1[:1], True)}
Vck2 ck2_src 0 {clock_pwl(ck2[:1], False)}
Rck1 ck1_src CK1 50
Rck2 ck2_src CK2 50
Xphase CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD 0 phasegen

* the network with its analog nodes held where they sit in phase 1
Vin IN 0 0.6
Vsum SUM 0 0.8
Vout OUT 0 0.6
Xsc IN IN SUM SUM OUT OUT SUM P1 P1B P1D P1DB P2 P2B VDD 0 scnet
.nodeset v(P1)={{vdd}} v(P1B)=0 v(P1D)={{vdd}} v(P1DB)=0 v(P2)=0 v(P2B)={{vdd}}
{hold_full("xphase.")}

.tran 5p {ck2[0] + 3:g}n 0 5p
.save v(CK2) v(P2)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata phase.dat v(CK2) v(P2)
.endc
"""


def transistor_step_deck():
    ck1, ck2 = step_clocks()
    end = STEP_CK2_NS + HELD_NS
    # The input changes inside the first phase 2, while the input switches are open
    change = FIRST_CK2_NS + 10
    low, high = 0.6 - FULL_SCALE / 4, 0.6 + FULL_SCALE / 4
    return f"""
Vdd vdd 0 {{vdd}}
Vocm vocm_src 0 0.6
Vicm vicm_src 0 0.8
Ven en 0 {{vdd}}
Vck1 ck1_src 0 {clock_pwl(ck1, True)}
Vck2 ck2_src 0 {clock_pwl(ck2, False)}
Vinp inp_src 0 PWL(0 {low} {change:g}n {low} {change + 1:g}n {high})
Vinn inn_src 0 PWL(0 {high} {change:g}n {high} {change + 1:g}n {low})

* stage into the bootstrapped ADC front end, as in the settling testbench
Ibias vdd ibias 20u
Ribias vdd ibias 1Meg
Rocm vocm_src vocm 100
Ricm vicm_src vicm 100
Rck1 ck1_src ck1 50
Rck2 ck2_src ck2 50
Rinp inp_src inp 200
Rinn inn_src inn 200
Xdut inp inn outp outn vocm vicm ibias ck1 ck2 en vdd 0 umaveld
Xadc outp outn ck2 adcp adcn adc_sampler
.nodeset v(xdut.p1)={{vdd}} v(xdut.p1b)=0 v(xdut.p1d)={{vdd}} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={{vdd}}
{hold_full("xdut.xphase.")}

.tran 20p {end:g}n 0 20p
.save v(ck2) v(outp) v(outn) v(vocm)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata transistor.dat v(ck2) v(outp) v(outn) v(vocm)
.endc
"""


# Figures from the runs

def crossing(time, signal, level, rising, after=-math.inf):
    found = settling.crossings(time, signal, level, rising)
    found = found[found > after]
    if not found.size:
        raise BenchError(f"the signal never crosses {level:.4g} V {'rising' if rising else 'falling'}")
    return float(found[0])


def loop_figures(folder, text):
    """DC gain, feedback factor, loop gain, crossover and phase margin from the small-signal deck."""
    frequency, open_db, loop_db, loop_deg = read_columns(folder / "smallsignal_ac.dat", 4)
    # Below 1 MHz the double-injection loop gain is not the open-loop gain times a constant (0.59 of it at
    # 10 kHz, where the hold resistors and the first pole both act). From 1 to 10 MHz both gains fall with
    # gm1 over Cc, so their ratio is the feedback factor.
    log_f = np.log10(frequency)
    band = (frequency >= BETA_FROM_HZ) & (frequency <= BETA_TO_HZ)
    if np.count_nonzero(band) < 3:
        raise BenchError("the AC sweep has too few points between 1 and 10 MHz")
    beta = float(np.mean(10 ** ((loop_db[band] - open_db[band]) / 20)))
    gain = 10 ** (open_db[0] / 20)
    below = np.flatnonzero((loop_db[:-1] > 0) & (loop_db[1:] <= 0))
    if not below.size:
        raise BenchError("the differential loop gain never falls through 0 dB")
    index = below[0]
    share = loop_db[index] / (loop_db[index] - loop_db[index + 1])
    crossover = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
    phase = loop_deg[index] + share * (loop_deg[index + 1] - loop_deg[index])
    margin = (180 + phase + 180) % 360 - 180
    values = printed(text, ["cm_error_v", "noise_phase2_v", "drv_offset_mv"], "the small-signal deck")
    return {"open_loop_gain": gain, "feedback_factor": beta, "crossover_hz": crossover, "phase_margin_deg": margin,
            "common_mode_error_v": values["cm_error_v"], "noise_phase2_v": values["noise_phase2_v"],
            "drive_offset_mv": values["drv_offset_mv"]}


def second_order_step(time, natural, damping):
    """Unit step response of a second-order system; time in ns, natural frequency in rad/ns."""
    time = np.maximum(time, 0.0)
    if abs(damping - 1) < 1e-6:
        return 1 - np.exp(-natural * time) * (1 + natural * time)
    if damping < 1:
        damped = natural * math.sqrt(1 - damping ** 2)
        return 1 - np.exp(-damping * natural * time) * (np.cos(damped * time)
                                                        + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    root = math.sqrt(damping ** 2 - 1)
    fast, slow = -natural * (damping + root), -natural * (damping - root)
    return 1 + (slow * np.exp(fast * time) - fast * np.exp(slow * time)) / (fast - slow)


def fit_second_order(time, response):
    """Natural frequency (rad/ns) and damping that fit a normalised step best, by a refined grid search."""
    naturals, dampings = np.geomspace(0.05, 20, 80), np.geomspace(0.2, 5, 80)
    best = None
    for level in range(8):
        for natural in naturals:
            for damping in dampings:
                error = float(np.sum((second_order_step(time, natural, damping) - response) ** 2))
                if best is None or error < best[0]:
                    best = (error, natural, damping)
        span = 1.15 ** (0.5 ** level)
        naturals = np.geomspace(best[1] / span, best[1] * span, 21)
        dampings = np.geomspace(best[2] / span, best[2] * span, 21)
    rms = math.sqrt(best[0] / len(time))
    return best[1], best[2], rms


def model_steps(count, naturals, dampings, slew, step):
    """The model's phase-2 update (umaveld_model.sv, 10 ps steps) for a step from rest, for arrays of
    natural frequencies and dampings at once; yields the differential output after each step."""
    unity, pole = naturals / (2 * dampings), 2 * dampings * naturals
    limit, share = slew / unity, 1 - np.exp(-pole * MODEL_STEP_NS)
    integrator, output = np.zeros_like(unity), np.zeros_like(unity)
    for _ in range(count):
        integrator = integrator + MODEL_STEP_NS * unity * np.clip(step - output, -limit, limit)
        output = output + (integrator - output) * share
        yield output


def fit_large_step(time, output, slew, step, start):
    """Natural frequency (rad/ns) and damping with which the model's own update, at the given slew rate,
    fits a large step best from the time where it first reaches start, by a refined grid search. The
    rms error is in parts of the step."""
    count = int(time[-1] / MODEL_STEP_NS)
    grid = MODEL_STEP_NS * np.arange(1, count + 1)
    reference = np.interp(grid, time, output)
    judged = grid >= start
    naturals, dampings = np.geomspace(0.05, 20, 40), np.geomspace(0.2, 5, 40)
    best = None
    for level in range(8):
        natural, damping = np.meshgrid(naturals, dampings)
        error = np.zeros_like(natural)
        for index, modelled in enumerate(model_steps(count, natural, damping, slew, step)):
            if judged[index]:
                error += (modelled - reference[index]) ** 2
        found = np.unravel_index(np.argmin(error), error.shape)
        if best is None or error[found] < best[0]:
            best = (float(error[found]), float(natural[found]), float(damping[found]))
        span = 1.15 ** (0.5 ** level)
        naturals = np.geomspace(best[1] / span, best[1] * span, 15)
        dampings = np.geomspace(best[2] / span, best[2] * span, 15)
    rms = math.sqrt(best[0] / np.count_nonzero(judged)) / abs(step)
    return best[1], best[2], rms


def step_figures(folder, text):
    """Slew rate and the model's dynamics from the large frozen step, and the small step's second-order fit for comparison."""
    time, out = read_columns(folder / "frozen.dat", 2)
    time = time * 1e9
    start = float(np.interp(LARGE_AT_NS - 0.1, time, out))
    top = float(np.interp(SMALL_AT_NS - 0.1, time, out))
    if abs(top - start - FULL_SCALE) > 0.2 * FULL_SCALE:
        raise BenchError(f"the large frozen step went from {start:+.4f} to {top:+.4f} V, not by {FULL_SCALE} V")

    # Mean slope over the middle of the transition
    low, high = start + 0.2 * (top - start), start + 0.6 * (top - start)
    t_low = crossing(time, out, low, True, LARGE_AT_NS)
    t_high = crossing(time, out, high, True, t_low)
    slew = (high - low) / (t_high - t_low)

    after = time >= SMALL_AT_NS
    final = float(out[-1])
    if abs(final - top - SMALL_STEP) > 0.2 * SMALL_STEP:
        raise BenchError(f"the small frozen step went from {top:+.5f} to {final:+.5f} V, not by {SMALL_STEP} V")
    # The fit starts where the output first reaches half the step. Before that the injected charge couples
    # through Cf straight to the outputs, which no closing P2 does.
    response = (out[after] - top) / (final - top)
    elapsed = time[after] - SMALL_AT_NS
    half = np.flatnonzero(response >= 0.5)
    if not half.size:
        raise BenchError("the small frozen step never reaches half its final value")
    small_natural, small_damping, _ = fit_second_order(elapsed[half[0]:], response[half[0]:])

    # The model's dynamics come from the large step, with the slew rate above. The class-AB second stage
    # recovers from slewing more slowly than a small step shows (a tail of about 1 ns against 0.8 ns at
    # tt), and that tail sets the settling time.
    before = (time >= LARGE_AT_NS) & (time < SMALL_AT_NS - 0.1)
    natural, damping, rms = fit_large_step(time[before] - LARGE_AT_NS, out[before] - start, slew, top - start,
                                           t_low - LARGE_AT_NS)
    noise = printed(text, ["noise_phase1_v"], "the frozen-step deck")["noise_phase1_v"]
    return {"slew_v_per_ns": slew, "natural_rad_per_ns": natural, "damping": damping, "fit_rms": rms,
            "small_natural_rad_per_ns": small_natural, "small_damping": small_damping,
            "noise_phase1_v": noise, "large_start_v": start, "large_final_v": top}


def phase_delay(folder, vdd):
    time, ck2, p2 = read_columns(folder / "phase.dat", 3)
    edge = crossing(time, ck2, vdd / 2, True)
    return (crossing(time, p2, vdd / 2, True, edge) - edge) * 1e9


def settle_of(time, outp, outn, clock, level, end, label):
    """Settling time (ns) of the step that follows the last rising clock edge, measured by the settling tools."""
    rises = settling.crossings(time, clock, level, True)
    if not rises.size:
        raise BenchError(f"{label}: CK2 never rises")
    try:
        settle, final = settling.settle_time(time, outp - outn, float(rises[-1]), end, +1, label)
    except settling.MeasureError as error:
        raise BenchError(str(error)) from None
    return settle * 1e9, final


# Model runs

def parameter_file(folder, parameters):
    pairs = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    (folder / PARAMETER_FILE).write_text(
        "// Parameters of umaveld_model from the model bench's runs (written by tools/model_bench.py)\n"
        f"`define UMAVELD_MODEL_PARAMETERS #({pairs})\n")


def run_tool(command, folder, log_name):
    with (folder / log_name).open("w") as log:
        try:
            done = subprocess.run([str(part) for part in command], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error}") from None
    text = (folder / log_name).read_text(errors="replace")
    # The testbench reports its own errors as "error: ..." and still exits 0
    if done.returncode != 0 or re.search(r"^\s*(%Error|error:)", text, re.M | re.I):
        raise BenchError(f"{Path(str(command[0])).name} failed (see {folder / log_name})")
    return text


def build_models(folder):
    """Both simulators' builds of the model testbench, with the measured parameters."""
    sources = [str(path) for path in MODEL_SOURCES]
    icarus = folder / "model_icarus.vvp"
    run_tool(["iverilog", "-g2012", "-DUMAVELD_MEASURED", f"-I{folder}", "-s", "umaveld_model_tb", "-o", icarus,
              *sources], folder, "icarus_build.log")
    # One job, and the tool's own optimisation flags, never -march=native
    run_tool(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1", "-DUMAVELD_MEASURED",
              f"-I{folder}", "--Mdir", folder / "verilator", "-o", "model_tb", "--top-module", "umaveld_model_tb",
              *sources], folder, "verilator_build.log")
    return {"icarus": ["vvp", "-n", icarus], "verilator": [folder / "verilator" / "model_tb"]}


def model_settle(folder, simulator, command):
    data = folder / f"step_{simulator}.dat"
    run_tool([*command, "+mode=step", f"+out={data}"], folder, f"step_{simulator}.log")
    time_ns, clock, outp, outn, _common = read_columns(data, 5)
    level = (clock.max() + clock.min()) / 2
    return settle_of(time_ns * 1e-9, outp, outn, clock, level, time_ns[-1] * 1e-9, f"{simulator} model")


def model_sndr(folder, command):
    """SNDR of the held samples of the model's coherent full-scale tone."""
    data = folder / "sndr_verilator.dat"
    run_tool([*command, "+mode=sndr", f"+out={data}"], folder, "sndr_verilator.log")
    if not data.is_file():
        raise BenchError(f"no data file {data}")
    try:
        samples = np.loadtxt(data, ndmin=1)
    except ValueError as error:
        raise BenchError(f"{data} is garbled: {error}") from None
    if samples.size != SNDR_SAMPLES or not np.all(np.isfinite(samples)):
        raise BenchError(f"{data} holds {samples.size} samples, expected {SNDR_SAMPLES} finite ones")
    return sndr_of(samples, SNDR_CYCLES)


def sndr_of(samples, cycles):
    """SNDR in dB and amplitude of a coherent tone of the given cycles; every bin but DC and the tone's is noise."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16 or not 0 < cycles < samples.size / 2:
        raise BenchError(f"{samples.size} samples cannot hold a coherent tone of {cycles} cycles")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0 or signal <= 0:
        raise BenchError("the spectrum has no tone or no noise")
    return 10 * math.log10(signal / rest), 2 * math.sqrt(signal) / samples.size


def worst_error(settles, reference):
    """The simulator whose settling time is furthest from the reference, and that distance in percent."""
    if not settles or reference <= 0:
        raise BenchError("no settling times to compare")
    errors = {name: abs(settle - reference) / reference * 100 for name, settle in settles.items()}
    worst = max(errors, key=errors.get)
    return worst, errors[worst]


def main():
    started = time.process_time()
    try:
        folder, header, netlist = environment_files()
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers") from None

        # Characterisation
        text = run_deck(folder, "smallsignal", "stage frozen in phase 2, open-loop and loop gain, output noise",
                        small_signal_deck(), header, netlist)
        loop = loop_figures(folder, text)
        text = run_deck(folder, "frozen", "stage frozen in phase 2, large and small steps, noise sampled in phase 1",
                        frozen_steps_deck(loop["feedback_factor"]), header, netlist)
        steps = step_figures(folder, text)
        run_deck(folder, "phase", "CK2 to P2", phase_deck(), header, netlist)
        delay = phase_delay(folder, vdd)
        noise = math.hypot(loop["noise_phase2_v"], steps["noise_phase1_v"])

        parameters = {
            "OPEN_LOOP_GAIN": loop["open_loop_gain"],
            "FEEDBACK_FACTOR": loop["feedback_factor"],
            "SLEW_RATE": steps["slew_v_per_ns"],
            "NATURAL_FREQUENCY": steps["natural_rad_per_ns"],
            "DAMPING": steps["damping"],
            "PHASE_DELAY": delay,
            "COMMON_MODE_ERROR": loop["common_mode_error_v"],
            "NOISE_RMS": noise,
            "SEED": MODEL_SEED,
        }
        for name, value in parameters.items():
            print(f"parameter {name} = {value:.6g}")

        # The compared step on the transistors
        run_deck(folder, "transistor", "full-scale step into the bootstrapped ADC front end", transistor_step_deck(),
                 header, netlist)
        time_s, clock, outp, outn, _common = read_columns(folder / "transistor.dat", 5)
        transistor, transistor_final = settle_of(time_s, outp, outn, clock, vdd / 2, time_s[-1], "transistors")

        # The same step in the model, in both simulators, then the tone in one
        parameter_file(folder, parameters)
        commands = build_models(folder)
        settles = {}
        for simulator, command in commands.items():
            settles[simulator], final = model_settle(folder, simulator, command)
            print(f"{simulator}: final {final:+.5f} V, settles in {settles[simulator]:.4f} ns")
        sndr, amplitude = model_sndr(folder, commands["verilator"])
    except BenchError as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        return 1

    worst, error = worst_error(settles, transistor)
    print(f"transistors: final {transistor_final:+.5f} V, settles in {transistor:.4f} ns")
    print(f"tone: {amplitude:.4f} V amplitude, {SNDR_CYCLES} cycles in {SNDR_SAMPLES} samples")

    print(f"temp_c = {temperature:g}")
    print(f"gain_db = {20 * math.log10(loop['open_loop_gain']):.4f}")
    print(f"feedback_factor = {loop['feedback_factor']:.5f}")
    print(f"crossover_mhz = {loop['crossover_hz'] / 1e6:.4f}")
    print(f"phase_margin_deg = {loop['phase_margin_deg']:.3f}")
    print(f"slew_v_per_ns = {steps['slew_v_per_ns']:.5f}")
    print(f"natural_rad_per_ns = {steps['natural_rad_per_ns']:.5f}")
    print(f"damping = {steps['damping']:.5f}")
    print(f"fit_rms_pct = {steps['fit_rms'] * 100:.4f}")
    print(f"small_natural_rad_per_ns = {steps['small_natural_rad_per_ns']:.5f}")
    print(f"small_damping = {steps['small_damping']:.5f}")
    print(f"phase_delay_ns = {delay:.4f}")
    print(f"cm_error_mv = {loop['common_mode_error_v'] * 1e3:.4f}")
    print(f"drv_offset_mv = {loop['drive_offset_mv']:.4f}")
    print(f"noise_phase1_uv = {steps['noise_phase1_v'] * 1e6:.3f}")
    print(f"noise_phase2_uv = {loop['noise_phase2_v'] * 1e6:.3f}")
    print(f"noise_uv = {noise * 1e6:.3f}")
    print(f"settle_transistor_ns = {transistor:.4f}")
    for simulator, settle in settles.items():
        print(f"settle_{simulator}_ns = {settle:.4f}")
    print(f"worst simulator: {worst}")
    print(f"settle_error_pct = {error:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
