Crossings
=========

The locked corners pair ss transistors with worst-case passives at 1.14 V and ff transistors with best-case passives at 1.26 V. The specification's ranges also allow the crossings between them, and the design review of the first cut asks for both ends of the input common-mode range. Each crossing below ran the shortest benches once, outside CI: openloop (dc_gain), loopgain (pm_diff, pm_cm1, pm_cm2, both ADC front ends), settling (both front ends) and function (gain error, CK2 to P2, power). The input common-mode crossings run the transient benches only, since the others hold their own DC point.

How they ran
------------

``tools/crossings.py`` (``make crossings``) runs ``signoff sim signoff/umaveld.toml BENCH --corner C`` with the supply, temperature or input common mode set by ``--at``. For the swapped passives it takes the deck of that run and runs it again in ngspice with the resistor and capacitor corner lines changed (``res_bcs`` and ``cap_bcs`` for ss, ``res_wcs`` and ``cap_wcs`` for ff), then the bench's own measure script. Every run simulates the extracted ota, with bias, scnet and phasegen from their schematics, one thread each. The figures below come from ``python3 tools/crossings.py --only NAME`` for each crossing, six at a time, on the design of commit 8a76f40 (Cc 0.88 pF, Rz 125 squares). Their logs were in ``build/crossings/NAME/BENCH.log`` of that run and are not committed.

======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====
Crossing                dc_gain  pm_diff  pm_cm1  pm_cm2  settling         output_cm        function  CK2 to  power
                        dB       deg      deg     deg     ns (boot, gate)  mV (boot, gate)  error %   P2 ns   mW
======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====
ff, 1.14 V, 100 C       67.1     64.6     64.1    63.0    10.8, 11.6       15.5, 28.9       0.284     0.64    1.82
ff, 1.14 V, 0 C         72.0     59.5     61.8    63.2    9.8, 13.3        17.3, 35.7       0.258     0.62    1.69
ss, 1.26 V, 27 C        73.5     69.4     71.0    72.2    11.5, 12.4       17.3, 73.3       0.201     0.79    1.79
ss, bcs, 1.14 V, 0 C    72.7     57.3     62.5    63.5    10.9, 15.1       14.4, 51.8       0.246     1.03    1.48
ss, bcs, 1.14 V, 100 C  69.7     62.1     64.2    62.7    12.6, 16.4       11.2, 46.8       0.256     1.06    1.62
ff, wcs, 1.26 V, 0 C    73.4     70.1     69.5    70.8    10.9, 10.7       20.3, 62.4       0.207     0.48    1.98
ff, wcs, 1.26 V, 100 C  68.3     75.2     73.0    73.4    15.1, 12.0       22.7, 54.6       0.228     0.51    2.11
ss_cold, VICM 0.55 V    n/r      n/r      n/r     n/r     11.3, 12.9       16.0, 54.1       0.220     1.03    1.49
ss_cold, VICM 0.65 V    n/r      n/r      n/r     n/r     9.2, 13.1        16.4, 54.7       0.217     1.03    1.49
ff_hot, VICM 0.55 V     n/r      n/r      n/r     n/r     8.1, 11.0        18.8, 51.5       0.292     0.51    2.11
ff_hot, VICM 0.65 V     n/r      n/r      n/r     n/r     8.3, 11.1        19.5, 51.9       0.289     0.51    2.11
======================  =======  =======  ======  ======  ===============  ===============  ========  ======  =====

Each margin is the least over the bench's loop states and both front ends; n/r is not run. The limits are at least 60 dB, 55, 45 and 45 degrees, at most 20 ns, 25 mV and 1 %, and at most 2.0 mW at the typical corner only.

What broke and what was mended
------------------------------

- pm_diff with ss transistors and best-case passives at 0 C was 54.0 degrees with Cc 0.79 pF and Rz 120 squares, in the first run of these crossings (the transmission-gate copy; 59.7 with the bootstrapped front end). Cc went to 0.88 pF and Rz to 125 squares, which gives the 57.3 degrees above. The attempts and their settling at the locked corners are in Design failures (differential margin with best-case passives at ss). This crossing is not a row of the sign-off and is kept here.
- output_cm misses with the transmission-gate front end at every crossing (28.9 to 73.3 mV), as it does at the locked corners. It is the pending output_cm row, not a new failure; ss, 1.26 V, 27 C is its worst case. With the bootstrapped front end the row holds at every crossing (11.2 to 22.7 mV).
- Power reaches 2.11 mW at ff, 1.26 V, 100 C and 1.98 mW at ff, 1.26 V, 0 C. The power row is stated at 1.2 V, tt, 27 C alone, so this is recorded and not mended.

Everything else holds at every crossing: the longest settling is 16.4 ns against 20, the least folding-node voltage 0.80 V (ss, best-case passives, 100 C), and CK2 to P2 is at most 1.06 ns.
