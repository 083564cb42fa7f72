Umaveld datasheet
=================

Umaveld is a fully differential switched-capacitor amplifier with a gain of two, for IHP SG13G2 at 1.2 V. It samples a differential input in phase 1 and amplifies it in phase 2, and it drives the sampling capacitor of a 10-bit column ADC (1 pF a side) that digitizes analog in-memory-compute tiles. A full-scale output step of 1.0 V differential settles to 0.1% within 20 ns at 20 MS/s, from 1.14 to 1.26 V and from 0 to 100 C.

The opamp is a folded-cascode first stage with a common-source second stage, Miller-compensated with a cap_cmim and an rsil nulling resistor. Each stage has its own common-mode loop. The first loop senses the stage-1 outputs at transistor gates with split NMOS pairs, so no resistor loads those nodes, and its reference comes from a replica of the second-stage PMOS, so the second-stage current tracks process. The second loop has an rhigh and cap_cmim detector on the outputs. The phase generator is RTL that goes through the kit's OpenROAD flow, and it holds the stage in reset for four clocks after enable.

Block diagram
-------------

::

                 CK1 CK2 EN
                     |
                 [phasegen] -- P1 P1D P2 and complements --+------------+
                                                           |            | P1 (stage-1 reset)
     INP,INN --[ scnet: Cs, Cf, switches, output reset ]-- SP,SN --[ opamp ]-- OUTP,OUTN --> ADC sampler
                 VICM |                          O1P,O1N |  ^ VCMFB1   |  ^ VCMFB2
                                                    [cmfb1] |      [cmfb2]-- VOCM
                                                     VREF1  |
     IBIAS ---[ bias: mirror, replica of M11 ]--------------+-- VBN to every tail

opamp, cmfb1 and cmfb2 together form the ota, which is drawn and extracted. bias and scnet are schematics, and phasegen is the routed netlist of the flow.

Pins
----

=======  =========  ===============================================================================
Pin      Direction  Function
=======  =========  ===============================================================================
INP      in         positive input, sampled on Cs and Cf in phase 1
INN      in         negative input
OUTP     out        positive output, to the ADC's sampling switch
OUTN     out        negative output
VOCM     in         output common-mode reference, 0.6 V
VICM     in         summing-node reference of the opamp input, 0.8 V
IBIAS    in         bias current, 20 uA sourced into the pin from VDD
CK1      in         phase-1 clock, high in phase 1
CK2      in         phase-2 clock, high in phase 2 (amplification)
EN       in         enable, active high. Low puts the stage in phase 1 and clears the start-up hold
VDD      supply     1.2 V
VSS      supply     ground, also the substrate
=======  =========  ===============================================================================

Operating conditions
--------------------

=====================================  =====================================================
Condition                              Range
=====================================  =====================================================
Supply VDD                             1.14 to 1.26 V
Temperature                            0 to 100 C
Bias current into IBIAS                20 uA
VOCM                                   0.6 V, from at most 100 ohm
VICM                                   0.8 V, from at most 100 ohm
Input common mode                      0.55 to 0.65 V
Differential input                     -0.25 to +0.25 V (output full scale, plus or minus 0.5 V)
Output swing, each side                0.35 to 0.85 V
Conversion rate                        20 MS/s, each phase about 25 ns
Clock edges                            100 ps, from 50 ohm
Gap between CK1 and CK2, both ways     at least 0.2 ns at the 50% points
Load                                   the ADC's 1 pF a side behind its sampling switch
=====================================  =====================================================

The benches drive every input through a real source impedance: 200 ohm a side on INP and INN, 100 ohm on VOCM and VICM, 50 ohm on the clocks, and IBIAS from a 20 uA source with 1 Mohm across it.

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit 9c4b23a (``bash .ci/run`` on a clean clone, 1216 s on 8 cores), from ``build/signoff/umaveld/spec/values.csv`` of that run. Min and max are taken over the five corners (tt at 1.20 V and 27 C; ss at 1.14 V with worst-case passives at 0 and 100 C; ff at 1.26 V with best-case passives at 0 and 100 C), or over the 30 mismatch samples where a row runs them, and typ is the typical corner. Where a bench prints a row several times (the loop states, both ADC front ends) typ is the worst of them at tt.

"stage, extracted ota" means that the whole stage was simulated with the drawn ota extracted with its wiring capacitance, bias and scnet from their schematics, and phasegen from the routed netlist of the OpenROAD flow with its wiring capacitance. signoff's own table labels these runs "schematic", because bias, scnet and phasegen have no drawn layout. "model" is the real-number SystemVerilog model with its parameters taken from runs of the same corner, and "RTL", "routed netlist" and "flow" are the phase generator's logic bench and its OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 12 7 14

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Settling to 0.1% of the final value after a 1.0 V differential full-scale output step, 1 pF per side, from the start of amplification [settling]
     - 9.499
     - 11.66
     - 13.36
     - at most 20
     - ns
     - stage, extracted ota
   * - Open-loop differential DC gain [dc_gain]
     - 68.66
     - 72.47
     - 73.39
     - at least 60
     - dB
     - extracted ota
   * - Phase margin of the differential loop at the gain-of-2 feedback factor [pm_diff]
     - 65.04
     - 68.68
     - 75.49
     - at least 55
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-1 common-mode loop [pm_cm1]
     - 63.71
     - 69.65
     - 81.32
     - at least 45
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-2 common-mode loop [pm_cm2]
     - 63.68
     - 69.73
     - 78.59
     - at least 45
     - deg
     - stage, extracted ota
   * - Output common mode against its reference, worst point throughout amplification [output_cm]
     - 16.52
     - 18.72
     - 22.54
     - at most 25
     - mV
     - stage, extracted ota
   * - Input-referred offset, untrimmed, sigma of fixed-seed mismatch samples, 30 mismatch samples [offset]
     - 2.36
     - 2.36
     - 2.36
     - at most 3
     - mV
     - stage, extracted ota
   * - Power from the supply while converting at 20 MS/s [power]
     - 1.829
     - 1.829
     - 1.829
     - at most 2.0
     - mW
     - stage, extracted ota
   * - Settling time of the real-number model against the transistors, at the same corner [model_settling]
     - 7.816
     - 7.816
     - 7.816
     - at most 15
     - %
     - model against transistors
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale, typical corner [function_tt]
     - 0.2374
     - 0.2374
     - 0.2374
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale [function]
     - 0.2125
     - 0.2374
     - 0.2854
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst sampled output error against twice a nonzero input, from 1 us after the supply ramp, in percent of full scale, with EN high through the ramp and with EN rising after it [startup]
     - 0.21
     - 0.2371
     - 0.2855
     - at most 1.0
     - %
     - stage, extracted ota
   * - Failed checks of the self-checking logic bench [logic_bench]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL and routed netlist with the model, Icarus
   * - Unknown output bits after reset, in Icarus [logic_reset]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL and routed netlist, Icarus
   * - Violations of the routed logic block [flow_routed]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - flow
   * - Setup slack at the slow and fast corners, 5% derate [flow_setup]
     - 0.386
     - 0.386
     - 0.386
     - at least 0
     - ns
     - flow
   * - Hold slack at the slow and fast corners, 5% derate [flow_hold]
     - 0.119
     - 0.119
     - 0.119
     - at least 0
     - ns
     - flow
   * - Input-referred noise density at 1 MHz, an estimate from .noise (stretch) [noise]
     - 15.71
     - 17.34
     - 21.5
     - at most 12
     - nV/rtHz
     - stage, extracted ota
   * - SNDR of the model at 20 MS/s with a near-Nyquist tone (stretch) [model_sndr]
     - 58.64
     - 58.64
     - 58.64
     - at least 62
     - dB
     - model
   * - Worst output common mode against its reference throughout amplification, in every mismatch sample, 30 mismatch samples [offset_cm]
     - 6.114
     - 
     - 15.47
     - at most 25
     - mV
     - stage, extracted ota
   * - Worst output common mode against its reference throughout amplification of a full-scale step into either ADC front end, in every mismatch sample, 30 mismatch samples [cm_mismatch]
     - 16.83
     - 
     - 23.14
     - at most 25
     - mV
     - stage, extracted ota
   * - Output common mode against its reference throughout amplification, with a 376 ohm transmission gate as the ADC's switch [output_cm_gate376]
     - 20.65
     - 20.65
     - 23.87
     - at most 25
     - mV
     - stage, extracted ota
   * - Output common mode against its reference throughout amplification, with a 94 ohm transmission gate as the ADC's switch [output_cm_gate94]
     - 37.52
     - 37.68
     - 43.16
     - at most 25
     - mV
     - stage, extracted ota

Made by tools/datasheet_table.py from commit 9c4b23a.

The table was written by ``tools/datasheet_table.py`` from that run's values. Every binding row is met with both ADC front ends of this datasheet (Application notes). output_cm_gate376 and output_cm_gate94 hold the output common mode with larger transmission gates than the datasheet's (376 and 94 ohm). The 94 ohm gate misses, and its miss is recorded as out of reach. The two stretch rows, noise and model_sndr, are printed and gate nothing.

Each ADC front end on its own, from the settling bench's post script in the same run. The output common mode is in mV against the VOCM source: its worst point, the phase-1 level before the CK2 edge, the edge kick within 1.5 ns of the edge (from the phase-1 level), and the largest excursion while the outputs slew (from the settled level).

=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======
Corner   Settling, boot   Settling, gate   output_cm, boot  output_cm, gate  Phase 1  Edge, boot/gate  Slewing          Power
=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======
tt       11.52 ns         11.66 ns         17.2             18.7             +1.3     +12.5 / -18.3    +17.0 / +18.5    1.83 mW
ss_hot   12.32 ns         10.27 ns         17.4             18.7             -1.7     +9.9 / -13.7     +18.4 / +19.6    1.68 mW
ss_cold  13.17 ns         13.36 ns         14.5             16.5             -3.6     +11.3 / -12.9    +16.6 / +18.1    1.54 mW
ff_cold  9.48 ns          9.50 ns          17.2             18.2             +2.7     +13.5 / -19.0    +15.6 / +16.6    2.06 mW
ff_hot   10.87 ns         11.06 ns         21.6             22.5             +3.9     +12.3 / -15.0    +18.6 / +19.5    2.19 mW
=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======

Power is held to its 2.0 mW limit at tt only, where the specification states it. At ff_cold and ff_hot (1.26 V) it reaches 2.06 and 2.19 mW.

Clock timing
------------

Amplification begins at the 50% point of the rising CK2 edge at the pin, and the settling time counts from there, so the delay from CK2 to P2 is inside every settling figure. The figures come from the function bench of the same run.

=======================================  ==========================================================
Timing                                   Value
=======================================  ==========================================================
CK1 falling to CK2 rising, least gap     0.2 ns at the 50% points
CK2 falling to CK1 rising, least gap     0.2 ns
CK2 rising to P2 closing                 0.73 ns at tt, 0.49 ns (ff_cold) to 1.09 ns (ss_hot)
P1D falling to P2 rising                 0.29 ns at tt, 0.21 ns (ff_cold) to 0.40 ns (ss_hot)
Start-up hold after EN rises             four CK1 rising edges; the first phase 2 follows the
                                         fourth, 150 to 200 ns after EN at 20 MS/s
EN falling                               P2 opens, then P1 closes, whatever the clocks
                                         do
=======================================  ==========================================================

The interlock works both ways: P1 waits for the driven P2 line to fall, and P2 waits for the delayed P1D line to fall. A CK2 that rises early or overlaps CK1 therefore shortens phase 2 instead of shorting the network, and every such case is in the logic bench.

Input common-mode range
-----------------------

The input common mode must stay within 0.55 to 0.65 V. In phase 2, charge balance moves the summing nodes away from VICM as the input common mode leaves 0.6 V, and outside that range the input pair and the phase-1 switches lose their headroom. Both ends were run at ss_cold and ff_hot outside CI (Crossings), on the design of commit 8a76f40 with the hand-made phase generator that the flow's netlist has since replaced: settling stayed within 13.1 ns and the function error at most 0.292%.

Application notes
-----------------

**ADC sampling switch.** The stage is specified with two front ends for the ADC, each holding 1 pF a side (1.1 pF at the worst-case capacitor corner): a bootstrapped NMOS switch of at most 200 ohm, and a plain kit transmission gate of 24 um of NMOS in two fingers beside 34.5 um of PMOS in three at L = 0.13 um, driven by CK2 and its complement, which reads 709 ohm at 0.6 V at ss, 1.14 V, 0 C. With either, the output common mode stays within 25 mV of VOCM throughout amplification at every corner (14.5 to 22.5 mV), and within 25 mV in every one of 30 mismatch samples at tt and at ff_cold.

A transmission gate dips the output common mode when it closes, because the ADC capacitors come back holding the previous sample while the outputs sit at VOCM, and the half on the low side conducts first. The dip lasts about 100 ps and grows with the gate. The outputs carry 0.45 pF a side to hold it. The curve below gives the worst output common mode against the gate's on-resistance, for gates with the same finger width: a gate of 376 ohm or more holds the 25 mV at tt, ss_cold and ff_cold, and a 94 ohm gate reaches 37.5 to 43.2 mV. A gate of less than about 350 ohm (at 0.6 V at ss_cold) is therefore not supported, and a bootstrapped switch leaves the most margin.

**VOCM.** It sets the output common mode through the stage-2 loop, and the full-scale output swings 0.25 V either way of it. It is decoupled by 2 pF on chip. The benches drive it from 100 ohm, and a higher source impedance was not simulated. The output common mode sits 0.4 mV above VOCM at tt in the frozen phase 2 (model bench) and 0.2 mV above it at the end of a long phase 2 (settling bench), and within 25 mV of it throughout amplification with either front end.

**VICM.** It is the opamp's input common mode, to which the summing nodes are reset in phase 1. It is decoupled by 2 pF on chip and should come from at most 100 ohm. Keep it at 0.8 V, because the stage-1 headroom budget and the input common-mode range above are built around it.

**IBIAS.** Source 20 uA into the pin from a current reference tied to VDD. The pin sits at 0.35 V at tt (settling bench). Every current in the stage scales with it, and only 20 uA was simulated, so other values are outside this datasheet.

**EN.** Hold EN low while the supply ramps if the clocks may run meanwhile, or leave it high: the startup bench runs both cases, and the sampled outputs from 1 us on are within 0.29% of twice the input at every corner. After EN rises the stage stays in phase 1 for four CK1 clocks.

**Load.** The figures hold for 1 pF a side (1.1 pF at the worst-case capacitor corner) behind the ADC's switch. The model's slew rate and loop poles are taken with that load, so a different sampler needs the model bench run again with it.

Curves
------

Full-scale step of 1.0 V differential at the five corners, with each ADC front end. The lower plots show the error against the 0.1% band.

.. image:: datasheet_steps.png

Differential loop gain in phase 2 at zero output, bootstrapped front end, at the five corners (loopgain bench, Middlebrook's double injection).

.. image:: datasheet_loopgain.png

Output common mode against VOCM through a full-scale step at tt, with each front end, against the 25 mV limit.

.. image:: datasheet_output_cm.png

Worst output common mode against VOCM through a full-scale step, against the on-resistance at 0.6 V at ss_cold of a transmission gate as the ADC's switch, at tt, ss_cold and ff_cold (``make gatesweep``, results in ``doc/gate_sweep.csv``).

.. image:: datasheet_gate.png

Input-referred offset of the 30 fixed-seed mismatch samples at tt.

.. image:: datasheet_offset.png

The model against the transistors, the same full-scale step at tt in Icarus and Verilator (both give the same record).

.. image:: datasheet_model.png

The curves but the gate sweep are made by ``make datasheet RUN=build/signoff/umaveld`` from the run folders of a whole signoff run (here the CI run of commit 9c4b23a).

Model
-----

The real-number model (model/umaveld_model.sv, described in Real-number model) has the ports of the stage. Its parameters at tt from the model bench of the same run:

===========================  =============  =========================================
Parameter                    Value at tt    From
===========================  =============  =========================================
Open-loop gain               72.47 dB       open-loop deck
Feedback factor              0.413          loop gain over open-loop gain, 1 to 10 MHz
Slew rate, differential      0.141 V/ns     large step in the frozen phase 2
Natural frequency            0.989 rad/ns   small step, second-order fit
Damping                      0.811          small step, second-order fit
CK2 to P2                    0.705 ns       phase generator and network
Output common-mode error     +0.43 mV       operating point in phase 2
Sampled noise                415 uV rms     .noise in both phases, an estimate
===========================  =============  =========================================

The transistors settle in 11.42 ns on this bench's step at tt and the model in 10.53 ns in both Icarus and Verilator, 7.8% apart (limit 15%). The model's SNDR with a 9.995 MHz full-scale tone is 58.6 dB, set by the 415 uV of sampled noise.

Layout
------

The ota (opamp, cmfb1 and cmfb2) is drawn by tools/ota_layout.py and measures 132.3 by 136.8 um. It passes signoff's KLayout DRC and netgen LVS, and every bench simulates its extraction. The phase generator is placed and routed by the flow in a core of about 66 um with no violation. bias and scnet (with its 0.45 pF output capacitors) have no layout yet.

.. image:: ota_layout.png
