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

opamp, cmfb1 and cmfb2 together are the ota, which is drawn (`tools/ota_layout.py`) and extracted; every bench simulates the extracted ota, with bias and scnet from their schematics. phasegen is SystemVerilog (`rtl/phasegen.sv`) that goes through the kit's OpenROAD flow, and the benches simulate its routed netlist. The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 8205bed, with an empty HOME, which took 1494 s on 8 cores (its `build/signoff/umaveld/spec/table.md` and `values.csv`, and the settling, function and model run logs). `signoff run signoff/ota.toml` ended SIGNOFF PASS: DRC, LVS and extraction of the drawn ota pass, and dc_gain on the extracted ota is 68.2 dB at ff_hot to 73.4 dB at ff_cold. `signoff run signoff/umaveld.toml` ended SIGNOFF OPEN, with output_cm as its one failure, which is on the pending list. Its three planted faults were caught: the shorted Rz and the replica PMOS at twice its width by pm_diff, and P2 no longer waiting for P1D by the logic bench. The datasheet (`doc/datasheet.rst`) gives the same run's figures as minimum, typical and maximum.

Every transistor bench simulated the extracted ota (the drawn opamp, cmfb1 and cmfb2 with their wiring capacitance), bias and scnet from their schematics, and phasegen from the flow's routed netlist with its wiring capacitance. signoff's table labels these runs "schematic", because bias, scnet and phasegen have no drawn layout. Typical is the tt corner. Where a bench prints a row several times (the loop states, both ADC front ends) the table gives the worst of them, and the margin is the worst figure's distance from the limit.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|---|
| settling | at most 20 ns | 11.4 | 14.7 | ss_hot | 5.3 ns | met |
| dc_gain | at least 60 dB | 72.5 | 68.2 | ff_hot | 8.2 dB | met |
| pm_diff | at least 55 deg | 65.2 | 61.1 | ff_cold | 6.1 deg | met |
| pm_cm1 | at least 45 deg | 67.2 | 61.1 | ff_cold | 16.1 deg | met |
| pm_cm2 | at least 45 deg | 68.5 | 62.5 | ff_cold | 17.5 deg | met |
| output_cm | at most 25 mV | 53.6 | 59.9 | ff_cold | -34.9 mV | missed, pending |
| offset | sigma at most 3 mV | 2.36 | 2.36 | tt, 30 samples | 0.64 mV | met |
| power | at most 2.0 mW | 1.76 | 1.76 | tt | 0.24 mW | met |
| model_settling | at most 15 % | 5.9 | 5.9 | tt | 9.1 % | met (model) |
| function_tt | at most 1.0 % | 0.227 | 0.227 | tt | 0.77 % | met |
| function | at most 1.0 % | 0.227 | 0.273 | ff_hot | 0.73 % | met |
| startup | at most 1.0 % | 0.226 | 0.273 | ff_hot | 0.73 % | met |
| logic_bench | 0 failures | 0 | 0 | RTL, slow and fast SDF | | met |
| logic_reset | 0 unknown bits | 0 | 0 | RTL, Icarus | | met |
| flow_routed | 0 violations | 0 | 0 | routed phasegen | | met |
| flow_setup | at least 0 ns | 49.52 | 49.52 | slow | 49.52 ns | met |
| flow_hold | at least 0 ns | 0.119 | 0.119 | fast | 0.119 ns | met |
| offset_cm | at most 25 mV in every sample | 18.5 (worst of 30) | 18.5 | tt sample 15 | 6.5 mV | met |
| cm_mismatch | at most 25 mV in every sample | 21.2 (worst of 30) | 21.2 | tt sample 15 | 3.8 mV | met |
| noise (stretch) | at most 12 nV/rtHz | 17.3 | 21.5 | ss_hot | -9.5 | missed (stretch) |
| model_sndr (stretch) | at least 62 dB | 58.5 | 58.5 | tt | -3.5 dB | missed (stretch) |

Each ADC front end separately, from the settling bench's post script:

| Corner | settling, bootstrapped | settling, transmission gate | output_cm, bootstrapped | output_cm, transmission gate | least folding node |
|---|---|---|---|---|---|
| tt | 7.9 ns | 11.4 ns | 16.7 mV | 53.6 mV | 0.89 V |
| ss_hot | 14.7 ns | 14.3 ns | 12.7 mV | 48.9 mV | 0.79 V |
| ss_cold | 11.3 ns | 13.0 ns | 16.3 mV | 54.1 mV | 0.85 V |
| ff_cold | 9.2 ns | 12.5 ns | 20.3 mV | 59.9 mV | 0.96 V |
| ff_hot | 8.2 ns | 11.0 ns | 18.7 mV | 52.0 mV | 0.91 V |

output_cm is met with the bootstrapped ADC front end at every corner (12.7 to 20.3 mV) and missed with the plain transmission gate (48.9 to 59.9 mV), whose two halves close 20 to 30 ps apart on the two outputs at the CK2 edge (Design failures). The model bench's transistors settle in 7.90 ns at tt against 7.43 ns in the model, the same in Icarus and Verilator (`doc/model.rst`). The noise stretch row misses at every corner, mostly from the flicker noise of the PMOS folding sources, and the model's SNDR stretch row misses at 58.5 dB because the sampled noise is 424 uV rms. `signoff/pending` lists each open item with its reason, and `doc/crossings.rst` the crossings of supply, temperature, passives and input common mode that the locked corners leave out.

## Getting started

The project needs the machine's EDA set on PATH (ngspice 45, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, Yosys, Icarus Verilog, Verilator with g++, and `signoff`, the project's sign-off command), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and GNU make. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints at its end.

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
| `make flow` | phasegen through the kit's OpenROAD flow, its slack at the slow and fast corners, and its netlist `build/flow/phasegen.sp` (`doc/phasegen.rst`) |
| `make logic` | phasegen's logic bench and reset test in Icarus |
| `make model` | the model bench at one corner: the model's parameters, its settling against the transistors in Icarus and Verilator, and its SNDR (`doc/model.rst`) |
| `make fault-model` | the model bench on a copy with the replica PMOS at twice its width, a planted fault |
| `make datasheet RUN=build/signoff/umaveld` | the datasheet's curves from the folders of a whole signoff run |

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
| phasegen | CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS | SystemVerilog through the OpenROAD flow: sg13g2 cells kept as instances for P1D's delay cell, the two-way P1/P2 interlock and the driver chains that align each phase with its complement, and a four-stage start-up hold clocked by CK1 |

The cells are hand-written SPICE subcircuits in `cells/`, with the reason for each size beside its device, except phasegen, whose RTL is in `rtl/` and whose netlist `tools/flow_netlist.py` writes from the flow's results. The real-number model is `model/umaveld_model.sv`. The loop-gain and noise decks are written out by `tools/loop_decks.py`, and the other decks are hand-written. The testbenches are plain ngspice decks in `benches/`, and `tools/settling.py` measures the settling bench's steps. The ota's layout is drawn by `tools/ota_layout.py` from the kit's PCells and takes every device and net from the cells.

![The drawn ota](doc/ota_layout.png)

The design review and the test or run that covers each case are in `doc/design_review.rst`, the failures met during design in `doc/failures.rst`, the datasheet in `doc/datasheet.rst`, the model in `doc/model.rst`, the phase generator and its flow in `doc/phasegen.rst`, the crossings in `doc/crossings.rst`, the headroom table in `doc/headroom.rst` and the switch sweep in `doc/switch_sweep.rst`.

## Clock and phases

The stage takes two non-overlapping clocks. Every transient bench runs the smallest gaps that the stage accepts, 100 ps edges and 50% points at the cell's pins:

| Timing | Value |
|---|---|
| CK1 falling to CK2 rising, smallest gap | 0.2 ns |
| CK2 falling to CK1 rising, smallest gap | 0.2 ns |
| CK2 rising to P2 closing | 0.73 ns at tt, 0.49 ns at ff_cold to 1.09 ns at ss_hot (function bench); inside every settling time |
| P1D falling to P2 rising | 0.29 ns at tt, 0.21 ns at ff_cold to 0.40 ns at ss_hot |
| Start-up hold | P2 stays low and P1 high for four CK1 rising edges after EN rises |
| Amplification begins | at the 50% point of CK2 rising at the pin; the settling time counts from there |
| Conversion rate | 20 MS/s, phase 2 of 25 ns less the gap |

| Phase | Made from | Closes |
|---|---|---|
| P1 | CK1 or not ready (EN and a full hold register), once P2 is low | SP, SN to VICM, the output reset, the O1 reset |
| P1D | P1 through the kit's delay cell | Cs and Cf bottom plates to INP, INN |
| P2 | CK2 and ready, once P1D is low | Cf bottom plates to the outputs, Cs bottom plates together |

The input common mode must stay within 0.55 to 0.65 V, because charge balance puts the summing nodes back at 1.4 V minus the input common mode in phase 2. Both ends are run in the crossings.
