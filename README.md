# Umaveld

Umaveld is a fully differential switched-capacitor stage with a gain of two, on IHP SG13G2 at 1.2 V. It samples a differential input in phase 1 and amplifies it in phase 2, and drives the 1 pF sampling capacitor of a 10-bit column ADC that digitizes analog in-memory-compute tiles. A full-scale output step of 1.0 V differential must settle to 0.1% within 20 ns at 20 MS/s, over 1.14 to 1.26 V and 0 to 100 C.

The opamp has two stages with Miller compensation, and each stage has its own common-mode loop. The stage-1 loop merges detector and transconductor as split NMOS pairs at the gates of the stage-1 outputs, so no resistor loads those high-impedance nodes. Its reference VREF1 comes from a replica of the second-stage PMOS at a tenth of its width and current, so the second-stage current tracks process. The stage-2 loop has an rhigh and cap_cmim detector feeding a low-gain degenerated OTA.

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

## Results

The figures below come from `signoff run signoff/umaveld.toml` as `bash .ci/run` ran it on a clean clone of commit 3e3b62c (its spec/table.md and spec/values.csv). Every figure is from the schematic with estimated wire loads, because nothing is drawn yet. Typical is the tt corner, and where a bench prints a row several times (the loop states) the table gives the worst of them. The verdict of that run is SIGNOFF OPEN.

| Row | Limit | Typical (tt) | Worst | Worst at | Status |
|---|---|---|---|---|---|
| settling | at most 20 ns | 11.7 | 12.1 | ss_hot | met |
| dc_gain | at least 60 dB | 74.1 | 70.2 | ff_hot | met |
| pm_diff | at least 55 deg | 62.6 | 59.2 | ff_cold | met |
| pm_cm1 | at least 45 deg | 59.4 | 51.4 | ff_cold | met |
| pm_cm2 | at least 45 deg | 76.1 | 67.3 | ff_cold | met |
| output_cm | at most 25 mV | 20.5 | 28 | ss_hot | missed |
| offset | sigma at most 3 mV | 1.46 | 1.46 | tt, sigma of 30 samples | met |
| power | at most 2.0 mW | 1.66 | 1.66 | tt | met |
| function_tt | at most 1.0 % | 0.232 | 0.232 | tt | met |
| function | at most 1.0 % | 0.232 | 0.269 | ff_hot | met |
| startup | at most 1.0 % | 0.231 | 0.269 | ff_hot | met |
| noise | at most 12 nV/rtHz | 12.9 | 16 | ss_hot | missed (stretch) |
| offset_cm | at most 25 mV in every sample | 29.7 (worst sample) | 29.7 | tt sample 21 | missed |

The rows model_settling, logic_bench, logic_reset and the three flow rows are not measured yet, because the real-number model, the phasegen RTL and its flow are not built. Output common mode misses at ss_hot (28.0 mV) and ff_hot (25.04 mV), and in one mismatch sample of 30 at tt (29.7 mV). The noise stretch row misses at four corners, mostly from the flicker noise of the PMOS folding sources. `signoff/pending` lists each open item with its reason.

Outside CI, `signoff sim` ran the offset bench's 30 mismatch samples at the other four corners too. The offset sigma was 1.38 to 1.63 mV, and the worst output common mode of a sample reached 44 mV at ss_hot.

## Getting started

The project needs the machine's EDA set on PATH (ngspice 45 and `signoff`, the project's sign-off command), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and GNU make. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Two commands set up and run everything on a fresh machine. The first installs the Python packages and runs the tests (`make test`, pytest and `signoff run` on every configuration in `signoff/`), as CI does:

```
bash .ci/run
make settle
```

The second runs the stage's main job at the typical corner: the settling testbench with both full-scale steps, its figures, and a plot in `doc/settling_tt.png` (`make settle CORNER=ss_hot` for another corner).

![Full-scale steps at tt](doc/settling_tt.png)

Other targets are `make bench BENCH=loopgain CORNER=ss_cold` for one bench at one corner and `make sweep` for the switch sweep at ss_cold, whose table is in `doc/switch_sweep.rst`.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| umaveld | INP INN OUTP OUTN VOCM VICM IBIAS CK1 CK2 EN VDD VSS | ota, bias, scnet, phasegen, and 2 pF decoupling of VICM and VOCM to VSS and of VREF1 to VDD |
| ota | SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VCMFB1 VCMFB1G VCMFB2 VCMFB2G VDD VSS | opamp, cmfb1 and cmfb2. Each common-mode loop closes outside the cell (VCMFB1 to VCMFB1G, VCMFB2 to VCMFB2G), so that the loop-gain bench can break it in the drawn ota too. |
| opamp | SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 VBN P1 P1B VDD VSS | NMOS input pair (four units a side) into a folded cascode, PMOS common-source M11/M13 at L = 0.2 um, NMOS sources M12/M14 on VCMFB2, Cc 0.73 pF with a 60-square rsil Rz, O1 reset on P1 |
| cmfb1 | O1P O1N VREF1 VCMFB1 VBN VDD VSS | split NMOS pairs, cascoded PMOS replica diode that sets VCMFB1 |
| cmfb2 | OUTP OUTN VOCM VCMFB2 VBN VDD VSS | rhigh and cap_cmim detector, degenerated NMOS OTA with diode loads, NMOS replica diode that sets VCMFB2 |
| bias | IBIAS VBN VREF1 VDD VSS | 20 uA NMOS diode and the M11 replica at a tenth of its width and current |
| scnet | INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS | Cs = Cf = 0.5 pF a side, flip-around with bottom-plate sampling, transmission gates at L = 0.3 um |
| phasegen | CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS | sg13g2 standard cells, P1D from a delay cell, two-way P1/P2 interlock |

The cells are hand-written SPICE subcircuits in `cells/`, with the reason for each size beside its device. The loop-gain and noise decks are written out by `tools/loop_decks.py`, and the other decks are hand-written. The testbenches are plain ngspice decks in `benches/`, and `tools/settling.py` measures the settling bench's two steps. The design review and its coverage are in `doc/design_review.rst`, and the failures met during design in `doc/failures.rst`.

## Phases

| Phase | Made from | Closes |
|---|---|---|
| P1 | CK1 or not EN, once P2 is low | SP, SN to VICM, the output reset, the O1 reset |
| P1D | P1 through a delay cell, 0.24 to 0.45 ns later | Cs and Cf bottom plates to INP, INN |
| P2 | CK2 and EN, once P1D is low | Cf bottom plates to the outputs, Cs bottom plates together |

Amplification begins at the 50% point of the rising CK2 edge at the cell's pin. The input common mode must stay within 0.55 to 0.65 V, because charge balance puts the summing nodes back at 1.4 V minus the input common mode in phase 2.
