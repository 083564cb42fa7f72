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

Every figure below comes from the CI run of commit 8205bed (``bash .ci/run`` on a clean clone, 1494 s on 8 cores), from ``build/signoff/umaveld/spec/values.csv`` of that run. Min and max are taken over the five corners (tt at 1.20 V and 27 C; ss at 1.14 V with worst-case passives at 0 and 100 C; ff at 1.26 V with best-case passives at 0 and 100 C), or over the 30 mismatch samples where a row runs them, and typ is the typical corner. Where a bench prints a row several times (the loop states, both ADC front ends), typ is the worst of them at tt.

"stage, extracted ota" means that the whole stage was simulated with the drawn ota extracted with its wiring capacitance, bias and scnet from their schematics, and phasegen from the routed netlist of the OpenROAD flow with its wiring capacitance. signoff's own table labels these runs "schematic", because bias, scnet and phasegen have no drawn layout. "model" is the real-number SystemVerilog model with its parameters taken from runs of the same corner, and "RTL" and "flow" are the phase generator's logic bench and its OpenROAD flow.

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
     - 11.04
     - 11.43
     - 14.71
     - at most 20
     - ns
     - stage, extracted ota
   * - Open-loop differential DC gain [dc_gain]
     - 68.22
     - 72.46
     - 73.35
     - at least 60
     - dB
     - extracted ota
   * - Phase margin of the differential loop at the gain-of-2 feedback factor [pm_diff]
     - 61.12
     - 65.17
     - 78.47
     - at least 55
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-1 common-mode loop [pm_cm1]
     - 61.13
     - 67.23
     - 81.83
     - at least 45
     - deg
     - stage, extracted ota
   * - Phase margin of the stage-2 common-mode loop [pm_cm2]
     - 62.47
     - 68.54
     - 78.66
     - at least 45
     - deg
     - stage, extracted ota
   * - Output common mode against its reference, worst point throughout amplification [output_cm]
     - 48.85
     - 53.57
     - 59.94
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
     - 1.764
     - 1.764
     - 1.764
     - at most 2.0
     - mW
     - stage, extracted ota
   * - Settling time of the real-number model against the transistors, at the same corner [model_settling]
     - 5.896
     - 5.896
     - 5.896
     - at most 15
     - %
     - model against transistors
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale, typical corner [function_tt]
     - 0.2268
     - 0.2268
     - 0.2268
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst error of the sampled output against twice the input, in percent of the 1.0 V differential full scale [function]
     - 0.2035
     - 0.2268
     - 0.2734
     - at most 1.0
     - %
     - stage, extracted ota
   * - Worst sampled output error against twice a nonzero input, from 1 us after the supply ramp, in percent of full scale, with EN high through the ramp and with EN rising after it [startup]
     - 0.2003
     - 0.2262
     - 0.2734
     - at most 1.0
     - %
     - stage, extracted ota
   * - Failed checks of the self-checking logic bench [logic_bench]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL and model, Icarus
   * - Unknown output bits after reset, in Icarus [logic_reset]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL, Icarus
   * - Violations of the routed logic block [flow_routed]
     - 0
     - 0
     - 0
     - at most 0
     - 
     - flow
   * - Setup slack at the slow and fast corners, 5% derate [flow_setup]
     - 49.52
     - 49.52
     - 49.52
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
     - 58.45
     - 58.45
     - 58.45
     - at least 62
     - dB
     - model
   * - Worst output common mode against its reference throughout amplification, in every mismatch sample, 30 mismatch samples [offset_cm]
     - 8.676
     - 
     - 18.54
     - at most 25
     - mV
     - stage, extracted ota
   * - Worst output common mode against its reference throughout amplification of a full-scale step, in every mismatch sample, 30 mismatch samples [cm_mismatch]
     - 10.91
     - 
     - 21.22
     - at most 25
     - mV
     - stage, extracted ota

The table was written by ``tools/datasheet_table.py`` from that run's values. output_cm is missed with the plain transmission gate as the ADC's sampling switch and met with a bootstrapped switch (Application notes). The two stretch rows, noise and model_sndr, are printed and gate nothing.

Each ADC front end on its own, from the settling bench's post script in the same run:

=======  ===============  ===============  ================  ================  ============
Corner   Settling, boot   Settling, gate   output_cm, boot   output_cm, gate   Power
=======  ===============  ===============  ================  ================  ============
tt       7.91 ns          11.43 ns         16.7 mV           53.6 mV           1.76 mW
ss_hot   14.71 ns         14.30 ns         12.7 mV           48.9 mV           1.63 mW
ss_cold  11.31 ns         13.04 ns         16.3 mV           54.1 mV           1.49 mW
ff_cold  9.23 ns          12.54 ns         20.3 mV           59.9 mV           1.99 mW
ff_hot   8.18 ns          11.04 ns         18.7 mV           52.0 mV           2.11 mW
=======  ===============  ===============  ================  ================  ============

Power is held to its 2.0 mW limit at tt only, where the specification states it. At ff_hot (1.26 V) it reaches 2.11 mW.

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

**ADC sampling switch.** The output common mode holds its 25 mV with a bootstrapped NMOS switch (12.7 to 20.3 mV over the corners) and misses it with a plain transmission gate of similar resistance (48.9 to 59.9 mV). The gate's two halves close 20 to 30 ps apart on the two outputs, and the outputs take that as a common-mode dip of about 50 ps at the CK2 edge. The differential settling is met with either switch. Use a bootstrapped switch where the ADC's input common-mode tolerance is tight.

**VOCM.** It sets the output common mode through the stage-2 loop, and the full-scale output swings 0.25 V either way of it. It is decoupled by 2 pF on chip. The benches drive it from 100 ohm, and a higher source impedance was not simulated. The output common mode sits 2 mV below VOCM at tt (model bench) and within 25 mV of it throughout amplification with the bootstrapped switch.

**VICM.** It is the opamp's input common mode, to which the summing nodes are reset in phase 1. It is decoupled by 2 pF on chip and should come from at most 100 ohm. Keep it at 0.8 V, because the stage-1 headroom budget and the input common-mode range above are built around it.

**IBIAS.** Source 20 uA into the pin from a current reference tied to VDD. The pin sits at 0.35 V at tt (settling bench). Every current in the stage scales with it, and only 20 uA was simulated, so other values are outside this datasheet.

**EN.** Hold EN low while the supply ramps if the clocks may run meanwhile, or leave it high: the startup bench runs both cases, and the sampled outputs from 1 us on are within 0.27% of twice the input at every corner. After EN rises the stage stays in phase 1 for four CK1 clocks.

**Load.** The figures hold for 1 pF a side (1.1 pF at the worst-case capacitor corner) behind the ADC's switch. The model's slew rate and loop poles are taken with that load, so a different sampler needs the model bench run again with it.

Curves
------

Full-scale step of 1.0 V differential at the five corners, with each ADC front end. The lower plots show the error against the 0.1% band.

.. image:: datasheet_steps.png

Differential loop gain in phase 2 at zero output, bootstrapped front end, at the five corners (loopgain bench, Middlebrook's double injection).

.. image:: datasheet_loopgain.png

Output common mode against VOCM through a full-scale step at tt, with each front end, against the 25 mV limit.

.. image:: datasheet_output_cm.png

Input-referred offset of the 30 fixed-seed mismatch samples at tt.

.. image:: datasheet_offset.png

The model against the transistors, the same full-scale step at tt in Icarus and Verilator (both give the same record).

.. image:: datasheet_model.png

The curves are made by ``make datasheet RUN=build/signoff/umaveld`` from the run folders of a whole signoff run (here the CI run of commit 8205bed).

Model
-----

The real-number model (model/umaveld_model.sv, described in Real-number model) has the ports of the stage. Its parameters at tt from the model bench of the same run:

===========================  =============  =========================================
Parameter                    Value at tt    From
===========================  =============  =========================================
Open-loop gain               72.46 dB       open-loop deck
Feedback factor              0.413          loop gain over open-loop gain, 1 to 10 MHz
Slew rate, differential      0.145 V/ns     large step in the frozen phase 2
Natural frequency            1.115 rad/ns   small step, second-order fit
Damping                      0.903          small step, second-order fit
CK2 to P2                    0.705 ns       phase generator and network
Output common-mode error     -2.14 mV       operating point in phase 2
Sampled noise                424 uV rms     .noise in both phases, an estimate
===========================  =============  =========================================

The transistors settle in 7.90 ns on this bench's step at tt and the model in 7.43 ns in both Icarus and Verilator, 5.9% apart (limit 15%). The model's SNDR with a 9.995 MHz full-scale tone is 58.5 dB, set by the 424 uV of sampled noise.

Layout
------

The ota (opamp, cmfb1 and cmfb2) is drawn by tools/ota_layout.py and measures 132.3 by 133.3 um. It passes signoff's KLayout DRC and netgen LVS, and every bench simulates its extraction. The phase generator is placed and routed by the flow in a core of about 66 um with no violation. bias and scnet have no layout yet.

.. image:: ota_layout.png
