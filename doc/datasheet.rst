Umaveld datasheet
=================

Umaveld is a fully differential switched-capacitor amplifier with a gain of two, for IHP SG13G2 at 1.2 V. It samples a differential input in phase 1 and amplifies it in phase 2, and it drives the sampling capacitor of a 10-bit column ADC (1 pF a side) that digitizes analog in-memory-compute tiles. A full-scale output step of 1.0 V differential settles to 0.1% within 20 ns at 20 MS/s, from 1.14 to 1.26 V and from 0 to 100 C.

The opamp is a folded-cascode first stage with a class-AB common-source second stage, Miller-compensated with a 0.70 pF cap_cmim and an rsil nulling resistor. Five of the eight fingers of each second-stage NMOS sink take their gate from their own side's stage-1 output through a 0.38 pF level-shift capacitor, which switches refresh to the stage-2 loop's level in every phase 1, so the sinks follow the PMOS above them while the outputs slew, which holds the output common mode steady. Each stage has its own common-mode loop. The first loop senses the stage-1 outputs at transistor gates with split NMOS pairs, so no resistor loads those nodes, and its reference comes from a replica of the second-stage PMOS, so the second-stage current tracks process. The second loop has an rhigh and cap_cmim detector on the outputs. The phase generator is RTL that goes through the kit's OpenROAD flow, and it holds the stage in reset for four clocks after enable.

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

Every figure below comes from the CI run of commit d19306d (``bash .ci/run`` on a clean clone with an empty HOME, 1010 s on 8 cores), from ``build/signoff/umaveld/spec/values.csv`` of that run. Min and max are taken over the five corners (tt at 1.20 V and 27 C; ss at 1.14 V with worst-case passives at 0 and 100 C; ff at 1.26 V with best-case passives at 0 and 100 C), or over the mismatch samples where a row runs them, and typ is the typical corner. offset (the sigma of its samples) and offset_cm run 30 samples at tt, and cm_mismatch runs 30 at each of tt, ff_cold and ff_hot, so its min and max span all 90. offset_cm and cm_mismatch give no typ. Where a bench prints a row several times (the loop states, both ADC front ends) typ is the worst of them at tt, and min and max span them all. pm_diff_ss_cold runs at ss_cold alone, so its min and max are the least and the greatest loop state there.

"stage, extracted ota" means that the whole stage was simulated with the drawn ota extracted with its wiring capacitance, bias and scnet from their schematics, and phasegen from the routed netlist of the OpenROAD flow with its wiring capacitance. "extracted ota" is the drawn ota with bias alone, loaded as in phase 2 (open-loop testbench). signoff's own table labels these runs "schematic", because bias, scnet and phasegen have no drawn layout. "model" is the real-number SystemVerilog model with its parameters taken from runs of the same corner, and "RTL", "routed netlist" and "flow" are the phase generator's logic bench and its OpenROAD flow.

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
     - 7.42
     - 9.02
     - 13.9
     - at most 20
     - ns
     - stage, extracted ota
   * - Open-loop differential DC gain [dc_gain]
     - 64.74
     - 68.74
     - 69.77
     - at least 60
     - dB
     - extracted ota
   * - Phase margin of the differential loop at the gain-of-2 feedback factor [pm_diff]
     - 69.37
     - 72.87
     - 78.7
     - at least 55
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-1 common-mode loop [pm_cm1]
     - 55.43
     - 59.92
     - 93.75
     - at least 45
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-2 common-mode loop [pm_cm2]
     - 56.82
     - 61.96
     - 109.4
     - at least 45
     - deg
     - stage, extracted ota
   * - Output common mode against its reference, worst point throughout amplification [output_cm]
     - 11.59
     - 14.27
     - 14.27
     - at most 25
     - mV
     - stage, extracted ota
   * - Input-referred offset, untrimmed, sigma of fixed-seed mismatch samples, 30 mismatch samples [offset]
     - 2.669
     - 2.669
     - 2.669
     - at most 3
     - mV
     - stage, extracted ota
   * - Power from the supply while converting at 20 MS/s [power]
     - 1.831
     - 1.831
     - 1.831
     - at most 2.0
     - mW
     - stage, extracted ota
   * - Settling time of the real-number model against the transistors, at the same corner [model_settling]
     - 5.627
     - 5.627
     - 5.627
     - at most 15
     - %
     - model against transistors
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale, typical corner [function_tt]
     - 0.2455
     - 0.2455
     - 0.2455
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale [function]
     - 0.2188
     - 0.2455
     - 0.3025
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst sampled output error against twice a nonzero input, from 1 us after the supply ramp, in percent of full scale, with EN high through the ramp and with EN rising after it [startup]
     - 0.215
     - 0.2435
     - 0.3015
     - at most 1.0
     - %
     - stage, extracted ota
   * - Failed checks of the self-checking logic bench [logic_bench]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - shipped RTL, and routed netlist with weak keeper inverters, with the model, Icarus
   * - Unknown output bits after reset, in Icarus [logic_reset]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - shipped RTL, and routed netlist with weak keeper inverters, Icarus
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
     - 58.13
     - 58.13
     - 58.13
     - at least 62
     - dB
     - model
   * - Worst output common mode against its reference throughout amplification, in every mismatch sample, 30 mismatch samples [offset_cm]
     - 7.191
     - 
     - 15.35
     - at most 25
     - mV
     - stage, extracted ota
   * - Worst output common mode against its reference throughout amplification of a full-scale step into either ADC front end, in every mismatch sample, 30 mismatch samples [cm_mismatch]
     - 12.77
     - 
     - 19.55
     - at most 25
     - mV
     - stage, extracted ota
   * - Output common mode against its reference throughout amplification, with a 376 ohm transmission gate as the ADC's switch [output_cm_gate376]
     - 16.11
     - 16.62
     - 20.84
     - at most 25
     - mV
     - stage, extracted ota
   * - Output common mode against its reference throughout amplification, with a 94 ohm transmission gate as the ADC's switch [output_cm_gate94]
     - 31.41
     - 32.59
     - 39.29
     - at most 25
     - mV
     - stage, extracted ota
   * - Offset of the driven sink gates from VCMFB2 in the loop-gain testbench, frozen in phase 2 [drive_offset]
     - 0.01568
     - 0.04183
     - 0.2171
     - at most 1
     - mV
     - stage, extracted ota
   * - Offset of the driven sink gates from VCMFB2 in the open-loop testbench [drive_offset_dc]
     - 0.01543
     - 0.04188
     - 0.2173
     - at most 1
     - mV
     - extracted ota
   * - Offset of the driven sink gates from VCMFB2 in the noise testbench [drive_offset_noise]
     - 0.01568
     - 0.04183
     - 0.2171
     - at most 1
     - mV
     - stage, extracted ota
   * - Static output common mode against its reference at the operating point of the ota with bias, frozen in phase 2 [cm_static]
     - 0.7829
     - 2.015
     - 2.894
     - at most 5
     - mV
     - extracted ota
   * - Phase margin of the differential loop at the gain-of-2 feedback factor, at ss_cold [pm_diff_ss_cold]
     - 72.41
     - 
     - 75.05
     - at least 55
     - deg
     - stage, extracted ota

Made by tools/datasheet_table.py from the CI run of commit d19306d.

The logic_bench and logic_reset figures, 0 and 0, are also those of `signoff sim signoff/umaveld.toml logic --corner tt` on commit f7398da, whose two designs the source column names.

Every binding row is met with both ADC front ends of this datasheet (Application notes). output_cm_gate376 and output_cm_gate94 hold the output common mode with larger transmission gates than the datasheet's (376 and 94 ohm). The 94 ohm gate misses, and its miss is recorded as out of reach. The driven sink gates float in phase 2, so the testbenches frozen in phase 2 tie them to VCMFB2 through 10 Mohm, and the three drive_offset rows check that the tie leaves them within 1 mV of VCMFB2. cm_static holds the static output common mode within 5 mV of VOCM, which leaves the edge kicks and mismatch their room under the 25 mV of output_cm. pm_diff_ss_cold repeats pm_diff at ss_cold. The two stretch rows, noise and model_sndr, are printed and gate nothing.

The locked corners leave out the crossings of supply, temperature and passives between them. These were run once outside CI on commit 8186370, which has the cells of this datasheet (Crossings), and none of them misses a row limit. The least margins there are 55.5 degrees of pm_cm1 and pm_cm2 (ss transistors with best-case passives at 0 C), 63.8 dB of dc_gain (ff at 1.14 V and 100 C) and 20.8 mV of output_cm with the transmission gate (ss at 1.26 V and 27 C), and the longest settling is 13.5 ns.

Each ADC front end on its own, from the settling bench's post script in the same run, with the power from the function bench at each corner. The output common mode is in mV against the VOCM source: its worst point throughout amplification, the phase-1 level before the CK2 edge, the edge kick within 1.5 ns of the edge (from the phase-1 level), the largest excursion while the outputs slew (from the settled level), and the settled level at the end of the held phase 2. The phase-1 and settled levels of the two front ends differ by 0.1 mV at most, and the table gives the larger.

=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======  =======
Corner   Settling, boot   Settling, gate   output_cm, boot  output_cm, gate  Phase 1  Edge, boot/gate  Slewing          Settled  Power
=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======  =======
tt       9.02 ns          8.46 ns          10.2             14.3             +2.7     +7.5 / -16.2     +2.5 / +2.6      +2.9     1.83 mW
ss_hot   13.90 ns         13.50 ns         7.5              12.9             +1.3     +6.2 / -11.8     +3.3 / +3.2      +1.0     1.69 mW
ss_cold  10.35 ns         9.40 ns          7.6              11.6             -1.6     +6.2 / -10.1     -2.0 / -1.9      +1.4     1.54 mW
ff_cold  6.88 ns          7.42 ns          12.9             14.2             +3.6     +9.3 / -17.3     +2.2 / +1.8      +4.0     2.07 mW
ff_hot   8.69 ns          8.22 ns          13.6             10.5             +3.5     +10.1 / -13.7    +3.2 / +2.6      +4.3     2.19 mW
=======  ===============  ===============  ===============  ===============  =======  ===============  ===============  =======  =======

The class-AB second stage keeps the excursion while the outputs slew within 3.3 mV at every corner, and the static levels stay within 4.3 mV. The worst point is the edge kick: the transmission gate dips the common mode by 10.1 to 17.3 mV below its phase-1 level, and the bootstrapped switch lifts it by 6.2 to 10.1 mV.

Power is held to its 2.0 mW limit at tt only, where the specification states it. At ff_cold and ff_hot (1.26 V) it reaches 2.07 and 2.19 mW. The headroom testbench splits the static power at tt into 0.49 mW for stage 1, 0.87 mW for the second stage, 0.14 mW each for cmfb1 and cmfb2 and 0.11 mW for the bias with its 20 uA input, 1.75 mW together. Those figures come from its run on commit 8186370 (Headroom), on the schematic with estimated wire loads and outside CI, and they leave out the phase generator and the switching.

Clock timing
------------

Amplification begins at the 50% point of the rising CK2 edge at the pin, and the settling time counts from there, so the delay from CK2 to P2 is inside every settling figure. The figures come from the function bench of the same run.

=======================================  ==========================================================
Timing                                   Value
=======================================  ==========================================================
CK1 falling to CK2 rising, least gap     0.2 ns at the 50% points
CK2 falling to CK1 rising, least gap     0.2 ns
CK2 rising to P2 closing                 0.74 ns at tt, 0.50 ns (ff_cold) to 1.09 ns (ss_hot)
P1D falling to P2 rising                 0.29 ns at tt, 0.21 ns (ff_cold) to 0.40 ns (ss_hot)
Start-up hold after EN rises             four CK1 rising edges; the first phase 2 follows the
                                         fourth, 150 to 200 ns after EN at 20 MS/s
EN falling                               P2 opens, then P1 closes, whatever the clocks
                                         do
=======================================  ==========================================================

The interlock works both ways: P1 waits for the driven P2 line to fall, and P2 waits for the delayed P1D line to fall. A CK2 that rises early or overlaps CK1 therefore shortens phase 2 instead of shorting the network, and every such case is in the logic bench.

Input common-mode range
-----------------------

The input common mode must stay within 0.55 to 0.65 V. In phase 2, charge balance moves the summing nodes away from VICM as the input common mode leaves 0.6 V, and outside that range the input pair and the phase-1 switches lose their headroom. Both ends were run at ss_cold and ff_hot outside CI on commit 8186370, which has the cells of this datasheet (Crossings). Settling stayed within 10.4 ns, the output common mode within 15.1 mV of VOCM and the function error at most 0.322%.

Application notes
-----------------

**ADC sampling switch.** The stage is specified with two front ends for the ADC, each holding 1 pF a side (1.1 pF at the worst-case capacitor corner): a bootstrapped NMOS switch of at most 200 ohm, and a plain kit transmission gate of 24 um of NMOS in two fingers beside 34.5 um of PMOS in three at L = 0.13 um, driven by CK2 and its complement, which reads 709 ohm at 0.6 V at ss, 1.14 V, 0 C. With either, the output common mode stays within 25 mV of VOCM throughout amplification at every corner (7.5 to 14.3 mV). The common-mode step testbench runs a full-scale step from minus to plus full scale into both front ends for 30 mismatch samples at each of tt, ff_cold and ff_hot, and the worst samples reach 19.6, 19.1 and 18.4 mV. The offset testbench's 30 samples at tt reach 15.4 mV.

A transmission gate dips the output common mode when it closes, because the ADC capacitors come back holding the previous sample while the outputs sit at VOCM, and the half on the low side conducts first. The dip lasts about 0.2 ns (at tt) and grows with the gate. The outputs carry 0.45 pF a side to hold it. The curve below gives the worst output common mode against the gate's on-resistance, for gates with the same finger width: a gate of 355 ohm or more holds the 25 mV at tt, ss_cold and ff_cold (20.9 mV at ff_cold), a 177 ohm gate reaches 29.7 mV at ff_cold, and a 89 ohm gate 31.7 to 39.3 mV. A gate of less than about 350 ohm (at 0.6 V at ss_cold) is therefore not supported, and a bootstrapped switch leaves the most margin. The curve was run by ``make gatesweep`` on commit 844b6e3, whose cells and benches are those of commit d19306d. In the CI run of this datasheet the frontend testbench gave 16.1 to 20.8 mV with the 376 ohm gate and 31.4 to 39.3 mV with the 94 ohm gate over the five corners.

**VOCM.** It sets the output common mode through the stage-2 loop, and the full-scale output swings 0.25 V either way of it. It is decoupled by 2 pF on chip. The benches drive it from 100 ohm, and a higher source impedance was not simulated. The output common mode sits 2.0 mV above VOCM at tt in the frozen phase 2 (model bench) and 2.9 mV above it at the end of a held phase 2 (settling bench), and within 25 mV of it throughout amplification with either front end. Its static level in the open-loop testbench is 0.8 to 2.9 mV above VOCM over the five corners (cm_static).

**VICM.** It is the opamp's input common mode, to which the summing nodes are reset in phase 1. It is decoupled by 2 pF on chip and should come from at most 100 ohm. Keep it at 0.8 V, because the stage-1 headroom budget and the input common-mode range above are built around it.

**IBIAS.** Source 20 uA into the pin from a current reference tied to VDD. The pin sits at 0.35 V at tt, and at 0.27 V (ff_hot) to 0.40 V (ss_cold) over the corners (settling bench, at the start of its transient). Every current in the stage scales with it, and only 20 uA was simulated, so other values are outside this datasheet.

**EN.** Hold EN low while the supply ramps if the clocks may run meanwhile, or leave it high: the startup bench runs both cases, and the sampled outputs from 1 us on are within 0.30% of twice the input at every corner. After EN rises the stage stays in phase 1 for four CK1 clocks.

**Load.** The figures hold for 1 pF a side (1.1 pF at the worst-case capacitor corner) behind the ADC's switch. The model's slew rate and loop poles are taken with that load, so a different sampler needs the model bench run again with it.

Curves
------

Full-scale step of 1.0 V differential at the five corners, with each ADC front end. The lower plots show the error against the 0.1% band.

.. image:: datasheet_steps.png

Differential loop gain in phase 2 at zero output, bootstrapped front end, at the five corners (loopgain bench, Middlebrook's double injection).

.. image:: datasheet_loopgain.png

Output common mode against VOCM through a full-scale step at tt, with each front end, against the 25 mV limit.

.. image:: datasheet_output_cm.png

Worst output common mode against VOCM through a full-scale step, against the on-resistance at 0.6 V at ss_cold of a transmission gate as the ADC's switch, at tt, ss_cold and ff_cold (``make gatesweep``, results in ``doc/gate_sweep.csv``), run on commit 844b6e3 with the cells and benches of commit d19306d.

.. image:: datasheet_gate.png

Input-referred offset of the 30 fixed-seed mismatch samples at tt.

.. image:: datasheet_offset.png

The model against the transistors, the same full-scale step at tt in Icarus and Verilator (both give the same record).

.. image:: datasheet_model.png

The curves but the gate sweep are made by ``make datasheet RUN=build/signoff/umaveld`` from the run folders of a whole signoff run (here the CI run of commit d19306d).

Model
-----

The real-number model (model/umaveld_model.sv, described in Real-number model) has the ports of the stage. Its parameters at tt from the model bench of the same run:

===========================  =============  =================================================
Parameter                    Value at tt    From
===========================  =============  =================================================
Open-loop gain               68.74 dB       open-loop deck
Feedback factor              0.413          loop gain over open-loop gain, 1 to 10 MHz
Slew rate, differential      0.181 V/ns     large step in the frozen phase 2
Natural frequency            1.348 rad/ns   large step, the model's own update fitted to it
Damping                      1.015          the same fit
CK2 to P2                    0.705 ns       phase generator and network
Output common-mode error     +1.99 mV       operating point in phase 2
Sampled noise                440 uV rms     .noise in both phases, an estimate
===========================  =============  =================================================

The natural frequency and damping come from the large step, because the class-AB second stage recovers from slewing more slowly than a small step shows, and that tail sets the settling time. The fit's rms error is 0.13% of the step, and a fit to the small step alone gives 1.495 rad/ns and 0.997. The transistors settle in 8.96 ns on this bench's step at tt and the model in 8.46 ns in both Icarus and Verilator, 5.6% apart (limit 15%). The model's SNDR with a 9.995 MHz full-scale tone is 58.1 dB, set by the 440 uV of sampled noise.

Layout
------

The ota (opamp, cmfb1 and cmfb2) is drawn by tools/ota_layout.py and measures 132.6 by 134.2 um over its pin wires (17,803 um2, signoff's ota.area_um2). It passes signoff's KLayout DRC and netgen LVS in the same run, and every bench simulates its extraction. The phase generator is placed and routed by the flow in a core of about 66 um with no violation. bias and scnet (with its 0.45 pF output capacitors) have no layout yet.

.. image:: ota_layout.png
