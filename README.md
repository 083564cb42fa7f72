# Umaveld

Umaveld is a fully differential switched-capacitor stage with a gain of two, on IHP SG13G2 at 1.2 V. It samples a differential input in phase 1 and amplifies it in phase 2, and drives the 1 pF sampling capacitor of a 10-bit column ADC that digitizes analog in-memory-compute tiles. A full-scale output step of 1.0 V differential must settle to 0.1% within 20 ns at 20 MS/s, over 1.14 to 1.26 V and 0 to 100 C.

The opamp has two stages with Miller compensation, and each stage has its own common-mode loop. Stage 1 is an NMOS pair into a folded cascode, whose PMOS folding sources take their gates from the stage-1 loop. That loop merges detector and transconductor as split NMOS pairs at the gates of the stage-1 outputs, so no resistor loads those high-impedance nodes. Its reference VREF1 comes from a replica of the second-stage PMOS at a fifth of its width and current, so the second-stage current tracks process. The stage-2 loop has an rhigh and cap_cmim detector feeding a wide NMOS pair with cross-coupled loads, and a replica diode of the second-stage NMOS sources. The second stage is class AB: five of the eight fingers of each NMOS sink take their gate from their own side's stage-1 output through a level-shift capacitor, which switches refresh to the stage-2 loop's level in every phase 1, so that their square law cancels that of the PMOS above them while the outputs slew.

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

opamp, cmfb1 and cmfb2 together are the ota, which is drawn (`tools/ota_layout.py`) and extracted; every bench simulates the extracted ota, with bias and scnet from their schematics. The outputs carry 0.45 pF a side of their own, which holds the output common mode while the ADC's switch closes. phasegen is SystemVerilog (`rtl/phasegen.sv`) that goes through the kit's OpenROAD flow, and the benches simulate its routed netlist. The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from `bash .ci/run` on a clean clone of commit d19306d, with an empty HOME and a copy of the lock beside it, which took 1010 s on 8 cores (its `build/signoff/umaveld/spec/table.md` and `values.csv`, and the run logs of the settling and frontend benches). `signoff run signoff/ota.toml` ended SIGNOFF PASS: DRC, LVS and extraction of the drawn ota pass, dc_gain on the extracted ota is met at every corner, and its planted tie fault is caught. `signoff run signoff/umaveld.toml` ended SIGNOFF OPEN, with output_cm_gate94 as its one failure, which is on the pending list as a miss out of reach with three recorded attempts. Its four planted faults were caught: the shorted Rz and the cross-wired level-shift capacitors by pm_diff_ss_cold, the replica PMOS at twice its width by cm_static, and P2 no longer waiting for P1D by the logic bench. The configurations of the 40 MS/s version (`umaveld40`, `ota40`) and of the drawn scnet (`scnet`) hold the locked rows and end SIGNOFF OPEN, because nothing of them is built yet and every item stands in the pending list. The datasheet (`doc/datasheet.rst`) gives the same run's figures as minimum, typical and maximum.

Every transistor bench simulated the extracted ota (the drawn opamp, cmfb1 and cmfb2 with their wiring capacitance), bias and scnet from their schematics, and phasegen from the flow's routed netlist with its wiring capacitance. signoff's table labels these runs "schematic", because bias, scnet and phasegen have no drawn layout. The two logic rows come from `signoff sim signoff/umaveld.toml logic --corner tt` on commit f7398da, which runs the RTL as it ships with the kit's cell models. Typical is the tt corner. Where a bench prints a row several times (the loop states, both ADC front ends) the table gives the worst of them, and the margin is the worst figure's distance from the limit.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|---|
| settling | at most 20 ns | 9.02 | 13.90 | ss_hot | 6.1 ns | met |
| dc_gain | at least 60 dB | 68.7 | 64.7 | ff_hot | 4.7 dB | met |
| pm_diff | at least 55 deg | 72.9 | 69.4 | ff_cold | 14.4 deg | met |
| pm_cm1 | at least 45 deg | 59.9 | 55.4 | ff_cold | 10.4 deg | met |
| pm_cm2 | at least 45 deg | 62.0 | 56.8 | ff_cold | 11.8 deg | met |
| output_cm | at most 25 mV | 14.3 | 14.3 | tt | 10.7 mV | met |
| offset | sigma at most 3 mV | 2.67 | 2.67 | tt, 30 samples | 0.33 mV | met |
| power | at most 2.0 mW | 1.83 | 1.83 | tt | 0.17 mW | met |
| model_settling | at most 15 % | 5.6 | 5.6 | tt | 9.4 % | met (model) |
| function_tt | at most 1.0 % | 0.245 | 0.245 | tt | 0.75 % | met |
| function | at most 1.0 % | 0.245 | 0.302 | ff_hot | 0.70 % | met |
| startup | at most 1.0 % | 0.243 | 0.302 | ff_hot | 0.70 % | met |
| logic_bench | 0 failures | 0 | 0 | shipped RTL, and routed netlist with weak keeper inverters, slow and fast SDF (commit f7398da) | | met |
| logic_reset | 0 unknown bits | 0 | 0 | shipped RTL, and routed netlist with weak keeper inverters, Icarus (commit f7398da) | | met |
| flow_routed | 0 violations | 0 | 0 | routed phasegen | | met |
| flow_setup | at least 0 ns | 0.386 | 0.386 | slow, CK1 to P1DB | 0.386 ns | met |
| flow_hold | at least 0 ns | 0.119 | 0.119 | fast | 0.119 ns | met |
| offset_cm | at most 25 mV in every sample | 15.4 (worst of 30) | 15.4 | tt sample 23 | 9.6 mV | met |
| cm_mismatch | at most 25 mV in every sample | 19.6 (worst of 30) | 19.6 | tt sample 4 (ff_cold 19.1, ff_hot 18.4) | 5.4 mV | met |
| output_cm_gate376 | at most 25 mV | 16.6 | 20.8 | ff_cold | 4.2 mV | met |
| output_cm_gate94 | at most 25 mV | 32.6 | 39.3 | ff_cold | -14.3 mV | missed, out of reach, pending |
| drive_offset | at most 1 mV | 0.042 | 0.217 | ff_hot | 0.78 mV | met |
| drive_offset_dc | at most 1 mV | 0.042 | 0.217 | ff_hot | 0.78 mV | met |
| drive_offset_noise | at most 1 mV | 0.042 | 0.217 | ff_hot | 0.78 mV | met |
| cm_static | at most 5 mV | 2.02 | 2.89 | ff_hot | 2.1 mV | met |
| pm_diff_ss_cold | at least 55 deg | | 72.4 | ss_cold | 17.4 deg | met |
| noise (stretch) | at most 12 nV/rtHz | 17.3 | 21.5 | ss_hot | -9.5 | missed (stretch) |
| model_sndr (stretch) | at least 62 dB | 58.1 | 58.1 | tt | -3.9 dB | missed (stretch) |

The output common mode is measured against the 0.6 V VOCM source, not the VOCM pin. The settling bench loads one copy of the stage with each ADC front end of the datasheet, the bootstrapped switch and a transmission gate of 24 and 34.5 um (709 ohm at 0.6 V at ss_cold), and settling counts until both the outputs and the ADC capacitors are inside their band. It also prints the output common mode in four parts, in mV against VOCM: the phase-1 level before the CK2 edge, the edge kick within 1.5 ns of the edge (from the phase-1 level), the largest excursion while the outputs slew (from the settled level) and the settled level at the end of the held phase. It prints the driven sink gates' common mode against VCMFB2 1 ns into each phase 2 as well (drv_start).

| Corner | Settling, boot / gate (ns) | output_cm, boot / gate (mV) | Phase 1 | Edge kick, boot / gate | Slewing, boot / gate | Settled | drv_start, boot / gate (mV) | Least folding node |
|---|---|---|---|---|---|---|---|---|
| tt | 9.02 / 8.46 | 10.2 / 14.3 | +2.7 | +7.5 / -16.2 | +2.5 / +2.6 | +2.9 | -2.3 / -1.5 | 0.89 V |
| ss_hot | 13.90 / 13.50 | 7.5 / 12.9 | +1.3 | +6.2 / -11.8 | +3.3 / +3.2 | +1.0 | +0.9 / +5.5 | 0.79 V |
| ss_cold | 10.35 / 9.40 | 7.6 / 11.6 | -1.6 | +6.2 / -10.1 | -2.0 / -1.9 | +1.4 | -1.6 / -1.2 | 0.85 V |
| ff_cold | 6.88 / 7.42 | 12.9 / 14.2 | +3.6 | +9.3 / -17.3 | +2.2 / +1.8 | +4.0 | -1.9 / -1.3 | 0.96 V |
| ff_hot | 8.69 / 8.22 | 13.6 / 10.5 | +3.5 | +10.1 / -13.7 | +3.2 / +2.6 | +4.3 | -0.9 / -0.5 | 0.91 V |

Before the class-AB second stage (CI run of commit f98aae1, the same bench and front ends) the same parts read:

| Corner | output_cm, boot / gate (mV) | Phase 1 | Edge kick, boot / gate | Slewing, boot / gate | Settled |
|---|---|---|---|---|---|
| tt | 17.2 / 18.7 | +1.3 | +12.5 / -18.3 | +17.0 / +18.5 | +0.2 |
| ss_hot | 17.4 / 18.7 | -1.7 | +9.9 / -13.7 | +18.4 / +19.6 | -1.0 |
| ss_cold | 14.5 / 16.5 | -3.6 | +11.3 / -12.9 | +16.6 / +18.1 | -2.2 |
| ff_cold | 17.2 / 18.2 | +2.7 | +13.5 / -19.0 | +15.6 / +16.6 | +1.6 |
| ff_hot | 21.6 / 22.5 | +3.9 | +12.3 / -15.0 | +18.6 / +19.5 | +3.1 |

The class-AB drive took the slewing bump from +15.6 to +19.6 mV down to -2.0 to +3.3 mV at every corner, inside the plan's 10 mV line. The static levels (phase 1 and settled) stay within 5 mV everywhere. The edge kick is still over the plan's 10 mV line with the transmission gate (-10.1 to -17.3 mV) and at ff_hot with the bootstrapped switch (+10.1 mV), so the worst instant is now the gate's dip at tt and ff_cold. The frontend bench runs the same step into gates of 376 and 94 ohm, and the gate sweep (`make gatesweep`, `doc/gate_sweep.csv`) gives the worst output common mode against the gate's on-resistance, run on commit 844b6e3 with the cells and benches of commit d19306d (14.4 mV at tt with the datasheet's 709 ohm gate, and 20.9 mV at ff_cold with a 355 ohm gate). The 94 ohm gate's dip of 25 to 42 mV is out of reach for any switch or loop of the stage.

The power of each block, from the headroom bench at tt on commit 8186370, the same cells (its operating point, frozen in phase 2, `doc/headroom.rst`), is 0.49 mW for stage 1 (tail, folding sources and cascode biases), 0.87 mW for the second stage (M11 and M13 at 361 uA each), 0.14 mW each for cmfb1 and cmfb2, and 0.11 mW for the bias with its 20 uA input, 1.75 mW together. The function bench's 1.83 mW while converting leaves about 0.08 mW for the phase generator and the switches' drivers.

The model bench's transistors settle in 8.96 ns at tt against 8.46 ns in the model, the same in Icarus and Verilator (`doc/model.rst`). The noise stretch row misses at every corner, mostly from the flicker noise of the PMOS folding sources, and the model's SNDR stretch row misses at 58.1 dB because the sampled noise is 440 uV rms. `signoff/pending` lists each open item with its reason, and `doc/crossings.rst` the crossings of supply, temperature, passives and input common mode that the locked corners leave out, run on this design (commit 8186370, the same cells).

## Getting started

The project needs the machine's EDA set on PATH (ngspice 45, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, Yosys, Icarus Verilog, Verilator with g++, and `signoff`, the project's sign-off command), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and GNU make. `signoff` judges every row of the specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints at its end.

Two commands set up and run everything on a fresh machine. The first installs the Python packages and runs the tests (`make test`: pytest, our own layout-rule measurement of the drawn ota, and `signoff run` on every configuration in `signoff/`, side by side, each configuration's output printed when it has ended), as CI does:

```
bash .ci/run
make settle
```

The second runs the stage's main job at the typical corner: the settling testbench with both full-scale steps and both ADC front ends, its figures, a plot in `doc/settling_tt.png` (`make settle CORNER=ss_hot` for another corner), and at the end the verdict of each row. A missed row is reported there and does not stop the plot; the command fails only when the bench could not run.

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
| `make gatesweep` | the worst output common mode against the on-resistance of a transmission gate as the ADC's switch, at tt, ss_cold and ff_cold (`doc/gate_sweep.csv`, `doc/datasheet_gate.png`) |
| `python3 tools/bench_times.py build/signoff/umaveld` | each bench's run time at each corner in a whole signoff run (`doc/ci_time.rst`) |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| umaveld | INP INN OUTP OUTN VOCM VICM IBIAS CK1 CK2 EN VDD VSS | ota, bias, scnet, phasegen, and 2 pF decoupling of VICM and VOCM to VSS and of VREF1 to VDD |
| ota | SP SN OUTP OUTN VOCM VREF1 VBN P1 P1B VCMFB1 VCMFB1G VCMFB2 VCMFB2G DRVP DRVN VDD VSS | opamp, cmfb1 and cmfb2. Each common-mode loop closes outside the cell (VCMFB1 to VCMFB1G, VCMFB2 to VCMFB2G), so that the loop-gain bench can break it in the drawn ota too. DRVP and DRVN are the driven sink gates, which the decks frozen in phase 2 tie to VCMFB2 through 10 Mohm; the stage leaves them open. Drawn: 132.6 by 134.2 um. |
| opamp | SP SN OUTP OUTN O1P O1N VCMFB1 VCMFB2 DRVP DRVN VBN P1 P1B VDD VSS | NMOS input pair (four units a side, ABBA in the layout) into a folded cascode: 170 uA tail, PMOS folding sources of 200 uA on VCMFB1, 115 uA sinks. PMOS common-source M11/M13 at L = 0.2 um, about 360 uA a side, over class-AB NMOS sinks of eight 8.75/0.35 um fingers: three (M12f/M14f) on VCMFB2 and five (M12d/M14d) on DRVP/DRVN, driven from their own side's stage-1 output through 0.38 pF level-shift capacitors that 2/0.13 um NMOS switches with half-size dummies refresh to VCMFB2 on P1. Cc 0.70 pF with a 125-square rsil Rz. O1 reset on P1 with half-size dummies. |
| cmfb1 | O1P O1N VREF1 VCMFB1 VBN VDD VSS | split NMOS pairs at O1P and O1N against VREF1, their O1-side currents mirrored into VCMFB1 so that the tails cancel at balance, and a PMOS replica diode of the folding sources with a fixed cascoded current |
| cmfb2 | OUTP OUTN VOCM VCMFB2 VBN VDD VSS | rhigh and cap_cmim detector with a 0.22 pF lag capacitor to VOCM, an undegenerated 96/1 um NMOS pair with diode and cross-coupled half-size PMOS loads, and an NMOS replica diode of one 10/0.35 um finger at 41 uA |
| bias | IBIAS VBN VREF1 VDD VSS | 20 uA NMOS diode and the replica of M11 at a fifth of its width and current (70 uA, 14 fingers) |
| scnet | INP INN SP SN OUTP OUTN VICM P1 P1B P1D P1DB P2 P2B VDD VSS | Cs = Cf = 0.5 pF a side, flip-around with bottom-plate sampling, transmission gates at L = 0.3 um, each half with a half-size dummy on the complementary phase, and 0.45 pF from each output to VSS |
| phasegen | CK1 CK2 EN P1 P1B P1D P1DB P2 P2B VDD VSS | SystemVerilog through the OpenROAD flow: sg13g2 cells kept as instances for P1D's delay cell, the two-way P1/P2 interlock and the driver chains that align each phase with its complement, and a four-stage start-up hold clocked by CK1 |

The cells are hand-written SPICE subcircuits in `cells/`, with the reason for each size beside its device, except phasegen, whose RTL is in `rtl/` and whose netlist `tools/flow_netlist.py` writes from the flow's results. The real-number model is `model/umaveld_model.sv`. The loop-gain and noise decks are written out by `tools/loop_decks.py`, and the other decks are hand-written. The testbenches are plain ngspice decks in `benches/`, and `tools/settling.py` measures the settling bench's steps. The ota's layout is drawn by `tools/ota_layout.py` from the kit's PCells and takes every device and net from the cells.

![The drawn ota](doc/ota_layout.png)

The design review and the test or run that covers each case are in `doc/design_review.rst`, the failures met during design in `doc/failures.rst`, the datasheet in `doc/datasheet.rst`, the model in `doc/model.rst`, the phase generator and its flow in `doc/phasegen.rst`, the crossings in `doc/crossings.rst`, the headroom table in `doc/headroom.rst`, the switch sweep in `doc/switch_sweep.rst`, the gate sweep in `doc/gate_sweep.csv` and CI's time in `doc/ci_time.rst`. The records of the attempts on the 94 ohm gate row are in `doc/attempts/`.

## Clock and phases

The stage takes two non-overlapping clocks. Every transient bench runs the smallest gaps that the stage accepts, 100 ps edges and 50% points at the cell's pins:

| Timing | Value |
|---|---|
| CK1 falling to CK2 rising, smallest gap | 0.2 ns |
| CK2 falling to CK1 rising, smallest gap | 0.2 ns |
| CK2 rising to P2 closing | 0.74 ns at tt, 0.50 ns at ff_cold to 1.09 ns at ss_hot (function bench, CI run of commit d19306d); inside every settling time |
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
