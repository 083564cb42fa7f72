Crossings
=========

The locked corners pair ss transistors with worst-case passives at 1.14 V and ff transistors with best-case passives at 1.26 V. The specification's ranges also allow the crossings between them, and the design review of the first cut asks for both ends of the input common-mode range as well. We run the shortest benches once at each crossing, outside CI: openloop (dc_gain), loopgain (pm_diff, pm_cm1 and pm_cm2 with both ADC front ends), settling (both front ends) and function (gain error, CK2 to P2, power). At the input common-mode crossings only the transient benches run, because openloop and loopgain hold their own DC point and take no input common mode.

How they ran
------------

``tools/crossings.py`` (``make crossings``) runs ``signoff sim signoff/umaveld.toml BENCH --corner C`` with the supply, temperature or input common mode set by ``--at``. For the swapped passives it takes the deck of that run and runs it again in ngspice with the resistor and capacitor corner lines changed (``res_bcs`` and ``cap_bcs`` for ss, ``res_wcs`` and ``cap_wcs`` for ff), then the bench's own measure script. Every run simulates the extracted ota, with bias, scnet and the flow's phasegen netlist, one thread each.

The figures below are from ``python3 tools/crossings.py --only NAME`` for each of the eleven crossings, three at a time, on commit 8186370. That design has the class-AB second stage (M12f and M12d at 0.35 um, level shift refreshed in phase 1), Cc of 0.70 pF with Rz of 125 squares, and 0.45 pF a side on the outputs. The logs are in ``build/crossings/NAME/BENCH.log`` and are not committed.

Results
-------

======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====
Crossing                dc_gain  pm_diff  pm_cm1  pm_cm2  settling         output_cm        function  CK2 to  power
                        dB       deg      deg     deg     ns (boot, gate)  mV (boot, gate)  error %   P2 ns   mW
======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====
ff, 1.14 V, 100 C       63.8     71.6     58.8    60.3    8.2, 7.4         9.8, 8.1         0.307     0.66    1.89
ff, 1.14 V, 0 C         68.6     67.9     55.7    56.8    7.9, 8.1         9.3, 9.3         0.275     0.64    1.76
ss, 1.26 V, 27 C        69.7     76.5     62.4    64.7    11.3, 10.9       10.5, 20.8       0.219     0.82    1.86
ss, bcs, 1.14 V, 0 C    69.1     64.8     55.5    55.5    9.3, 9.4         6.2, 10.7        0.263     1.06    1.54
ss, bcs, 1.14 V, 100 C  65.7     69.4     58.6    59.3    9.8, 10.4        6.7, 12.0        0.280     1.09    1.68
ff, wcs, 1.26 V, 0 C    69.8     77.6     60.8    62.7    10.3, 10.2       12.3, 14.3       0.226     0.50    2.07
ff, wcs, 1.26 V, 100 C  64.8     81.2     64.8    68.4    13.5, 13.3       13.0, 11.2       0.252     0.53    2.19
ss_cold, VICM 0.55 V    n/r      n/r      n/r     n/r     10.3, 9.3        7.5, 11.3        0.236     1.07    1.54
ss_cold, VICM 0.65 V    n/r      n/r      n/r     n/r     10.4, 9.5        7.7, 11.8        0.228     1.07    1.54
ff_hot, VICM 0.55 V     n/r      n/r      n/r     n/r     8.6, 8.2         13.7, 10.5       0.322     0.53    2.19
ff_hot, VICM 0.65 V     n/r      n/r      n/r     n/r     8.7, 8.3         15.1, 13.5       0.314     0.53    2.19
======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====

Each margin is the least over the bench's loop states and both front ends, and n/r means not run. The row limits are at least 60 dB for dc_gain, 55 degrees for pm_diff, 45 degrees for pm_cm1 and pm_cm2, at most 20 ns for settling, 25 mV for output_cm and 1 % for the function error. Power is limited to 2.0 mW at the typical corner only.

No crossing misses a row limit. The closest figures are pm_cm1 and pm_cm2 with ss transistors and best-case passives at 0 C (55.5 degrees against 45), dc_gain at ff, 1.14 V, 100 C (63.8 dB against 60), and output_cm with the transmission gate at ss, 1.26 V, 27 C (20.8 mV against 25). The longest settling is 13.5 ns (ff, worst-case passives, 100 C) and the least folding-node voltage is 0.80 V (ss, best-case passives, 100 C, and ff, 1.14 V, 100 C). The differential margin with ss transistors and best-case passives at 0 C, which once missed at 54.0 degrees, is now 64.8 degrees. The drawn ota's driven gates stay within 0.22 mV of VCMFB2 in openloop and loopgain at every crossing, well under the 1 mV that those benches allow.

Output common mode
------------------

The settling bench splits the common-mode error against the VOCM source into its phase-1 level, the kick within 1.5 ns of the CK2 edge, the bump while the outputs slew and the settled level. The table gives each part as the signed extreme over both steps, in mV, with the bootstrapped switch (boot) and the transmission gate (gate) as the ADC front end.

======================  ============  ============  ============  ============
Crossing                phase 1       edge kick     slewing bump  settled
                        boot, gate    boot, gate    boot, gate    boot, gate
======================  ============  ============  ============  ============
ff, 1.14 V, 100 C       +1.4, +1.4    +8.5, -8.6    +4.5, +3.8    +0.2, +0.2
ff, 1.14 V, 0 C         +1.6, +1.7    +7.7, -10.1   +3.1, +2.9    +0.5, +0.5
ss, 1.26 V, 27 C        +3.3, +3.3    +7.2, -23.8   -1.4, +2.8    +5.3, +5.2
ss, bcs, 1.14 V, 0 C    -0.8, -0.8    +6.7, -10.0   +2.6, +2.1    +1.6, +1.6
ss, bcs, 1.14 V, 100 C  -0.8, -0.9    +7.0, -11.1   +2.9, -2.3    +1.5, +1.4
ff, wcs, 1.26 V, 0 C    +3.9, +3.9    +8.4, -17.4   +2.2, +2.5    +3.9, +3.9
ff, wcs, 1.26 V, 100 C  +3.7, +3.7    +9.2, -13.8   +3.3, +3.3    +4.2, +4.2
ss_cold, VICM 0.55 V    -1.4, -1.3    +6.2, -10.0   -5.1, -5.1    +1.5, +1.5
ss_cold, VICM 0.65 V    -1.6, -1.5    +8.2, +10.4   +5.9, +7.5    +1.3, +1.3
ff_hot, VICM 0.55 V     +3.5, +3.5    +10.2, -13.5  +3.4, +2.8    +4.5, +4.4
ff_hot, VICM 0.65 V     +3.5, +3.5    +11.6, -13.8  +4.1, +4.0    +4.2, +4.1
======================  ============  ============  ============  ============

The output_cm row used to miss with the transmission gate at every crossing (28.9 to 73.3 mV), before the outputs carried 0.45 pF a side and the second stage had its class-AB drive. It now holds everywhere, at 8.1 to 20.8 mV with the gate and 6.2 to 15.1 mV with the bootstrapped switch. The worst case is still ss, 1.26 V, 27 C with the gate, where the low half of the gate closes first and dips the common mode by 23.8 mV from its phase-1 level. The gate's kick is over the 10 mV line of the budget at most crossings, as it is at the locked corners, and the row holds because the phase-1 level stays within 4 mV of the source. The slewing bump stays within 7.5 mV at every crossing (ss_cold at the upper end of the input common-mode range), which is within the 10 mV that the budget allows it.

Recorded for the design team
----------------------------

Power reaches 2.07 mW with ff transistors and worst-case passives at 0 C, and 2.19 mW at 100 C and at both input common-mode ends of ff_hot. The power row is stated at 1.2 V, tt, 27 C alone, so none of these is a miss. They are recorded here and not mended.
