# Umaveld

Umaveld is a fully differential switched-capacitor stage with a gain of two, on IHP SG13G2 at 1.2 V. It samples a differential input in phase 1 and amplifies it in phase 2, and drives the 1 pF sampling capacitor of a 10-bit column ADC that digitizes analog in-memory-compute tiles. A full-scale output step of 1.0 V differential must settle to 0.1% within 20 ns at 20 MS/s, over 1.14 to 1.26 V and 0 to 100 C.

The opamp has two stages with Miller compensation, and each stage has its own common-mode loop. Stage 1 is an NMOS pair into a folded cascode, whose PMOS folding sources take their gates from the stage-1 loop. That loop merges detector and transconductor as split NMOS pairs at the gates of the stage-1 outputs, so no resistor loads those high-impedance nodes. Its reference VREF1 comes from a replica of the second-stage PMOS at a fifth of its width and current, so the second-stage current tracks process. The stage-2 loop has an rhigh and cap_cmim detector feeding a wide NMOS pair with cross-coupled loads, and a replica diode of the second-stage NMOS sources.

```
             CK1 CK2 EN
                 |
             [phasegen] -- P1 P1D P2 and complements --+------------+
                                                       |            | P1 (stage-1 reset)
 INP,INN --[ scnet: Cs, Cf, TGs, output reset ]-- SP,SN --[ opamp ]-- OUTP,OUTN --> ADC sampler
             VICM |                          O1P,O1N |  ^ VCMFB1   |  ^ VCMFB2
                                                [cmfb1] |      [cmfb2]-- VOCM
                                                 VREF1  |
 IBIAS ---[ bias: mirror, replica of M11 ]--------------+-- VBN to every tail
```

opamp, cmfb1 and cmfb2 together are the ota, which is drawn (`tools/ota_layout.py`) and extracted; every bench simulates the extracted ota, with bias, scnet and phasegen from their schematics.

## Results

RESULTS

## Getting started

The project needs the machine's EDA set on PATH (ngspice 45, KLayout and `signoff`, the project's sign-off command), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and GNU make. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints at its end.

Two commands set up and run everything on a fresh machine. The first installs the Python packages and runs the tests (`make test`: pytest, our own layout-rule measurement of the drawn ota, and `signoff run` on every configuration in `signoff/`), as CI does:

```
bash .ci/run
make settle
```

The second runs the stage's main job at the typical corner: the settling testbench with both full-scale steps and both ADC front ends, its figures, and a plot in `doc/settling_tt.png` (`make settle CORNER=ss_hot` for another corner).

![Full-scale steps at tt](doc/settling_tt.png)

Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=loopgain CORNER=ss_cold` | one bench at one corner |
| `make layout` | the drawn ota, `build/gds/ota.gds`, from `tools/ota_layout.py` |
| `make layout-check` | signoff's DRC, LVS and extraction of the drawn ota, and its open-loop gain at one corner |
| `make rules` | our measurement of LU.b and the wide-metal spacing rules on the drawn ota |
| `make layout-png` | the picture of the drawn ota, `doc/ota_layout.png` |
| `make headroom` | VDS - VDSAT of every current source at ss_cold and at ss, 1.26 V (`doc/headroom.rst`) |
| `make crossings` | the shortest benches at the crossings that the locked corners leave out (`doc/crossings.rst`) |
| `make sweep` | the switch sweep at ss_cold (`doc/switch_sweep.rst`) |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| umaveld | INP INN OUTP OUTN VOCM VICM IBIAS CK1 CK2 EN VDD VSS | ota, bias, scnet, phasegen, and 2 pF decoupling of VICM and VOCM to VSS and of VREF1 to VDD |
| ota | SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VCMFB1 VCMFB1G VCMFB2 VCMFB2G VDD VSS | opamp, cmfb1 and cmfb2. Each common-mode loop closes outside the cell (VCMFB1 to VCMFB1G, VCMFB2 to VCMFB2G), so that the loop-gain bench can break it in the drawn ota too. Drawn: 132 by 133 um. |
| opamp | SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 VBN P1 P1B VDD VSS | NMOS input pair (four units a side, ABBA in the layout) into a folded cascode: 170 uA tail, PMOS folding sources of 200 uA on VCMFB1, 115 uA sinks. PMOS common-source M11/M13 at L = 0.2 um, NMOS sources M12/M14 on VCMFB2, about 325 uA a side. Cc 0.88 pF with a 125-square rsil Rz. O1 reset on P1 with half-size dummies. |
| cmfb1 | O1P O1N VREF1 VCMFB1 VBN VDD VSS | split NMOS pairs at O1P and O1N against VREF1, their O1-side currents mirrored into VCMFB1 so that the tails cancel at balance, and a PMOS replica diode of the folding sources with a fixed cascoded current |
| cmfb2 | OUTP OUTN VOCM VCMFB2 VBN VDD VSS | rhigh and cap_cmim detector with a 0.22 pF lag capacitor to VOCM, an undegenerated 96/1 um NMOS pair with diode and cross-coupled half-size PMOS loads, and an NMOS replica diode at one of M12's eight fingers |
| bias | IBIAS VBN VREF1 VDD VSS | 20 uA NMOS diode and the replica of M11 at a fifth of its width and current |
| scnet | INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS | Cs = Cf = 0.5 pF a side, flip-around with bottom-plate sampling, transmission gates at L = 0.3 um, each half with a half-size dummy on the complementary phase |
| phasegen | CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS | sg13g2 standard cells, P1D from a delay cell, two-way P1/P2 interlock, complements through inverter chains matched to their phases |

The cells are hand-written SPICE subcircuits in `cells/`, with the reason for each size beside its device. The loop-gain and noise decks are written out by `tools/loop_decks.py`, and the other decks are hand-written. The testbenches are plain ngspice decks in `benches/`, and `tools/settling.py` measures the settling bench's steps. The ota's layout is drawn by `tools/ota_layout.py` from the kit's PCells and takes every device and net from the cells.

![The drawn ota](doc/ota_layout.png)

The design review and the test or run that covers each case are in `doc/design_review.rst`, the failures met during design in `doc/failures.rst`, the crossings in `doc/crossings.rst`, the headroom table in `doc/headroom.rst` and the switch sweep in `doc/switch_sweep.rst`.

## Clock and phases

The stage takes two non-overlapping clocks. Every transient bench runs the smallest gaps that the stage accepts, 100 ps edges and 50% points at the cell's pins:

| Timing | Value |
|---|---|
| CK1 falling to CK2 rising, smallest gap | 0.2 ns |
| CK2 falling to CK1 rising, smallest gap | 0.2 ns |
| CK2 rising to P2 closing | CK2P2_FIGURES |
| Amplification begins | at the 50% point of CK2 rising at the pin; the settling time counts from there |
| Conversion rate | 20 MS/s, phase 2 of 25 ns less the gap |

| Phase | Made from | Closes |
|---|---|---|
| P1 | CK1 or not EN, once P2 is low | SP, SN to VICM, the output reset, the O1 reset |
| P1D | P1 through a delay cell, 0.24 to 0.45 ns later | Cs and Cf bottom plates to INP, INN |
| P2 | CK2 and EN, once P1D is low | Cf bottom plates to the outputs, Cs bottom plates together |

The input common mode must stay within 0.55 to 0.65 V, because charge balance puts the summing nodes back at 1.4 V minus the input common mode in phase 2. Both ends are run in the crossings.
