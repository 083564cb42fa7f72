CI time
=======

CI runs ``bash .ci/run``: the Python packages, then ``make test``, which runs pytest, our layout-rule script and ``signoff run`` on every configuration in ``signoff/``. The run of commit 1aa8a94 took 1472 s on 8 cores, and the run of commit 9c4b23a, which added the frontend bench, both ADC front ends in the cmstep bench at two corners and the loop-gain cases at full scale, took 1216 s. Since then ``make test`` runs pytest, the rule measure and the layout and flow builds side by side, and the configurations side by side, which takes the ota configuration's 20 to 30 s off the critical path. CI must stay within 20 minutes, so that a second configuration of the same size fits in the 30 minutes that CI aims at. Nearly all of the time is the transistor benches of ``signoff/umaveld.toml``.

Run time of each bench in the CI run of commit 09aea72, which took 1095 s, in seconds of wall time, read by ``python3 tools/bench_times.py build/signoff/umaveld`` from that run's folders. signoff ran 16 jobs on the 8 cores (``JOBS`` in the Makefile), so each run shared its core and these times are about twice a run's own. The spec check took 916 s and the faults check 126 s (999 s and 136 s in the run of 9c4b23a).

=============================  ====  =======  ======  =======  ======  ==============  =====
Bench                          tt    ff_cold  ff_hot  ss_cold  ss_hot  Samples (runs)  Total
=============================  ====  =======  ======  =======  ======  ==============  =====
cmstep                                                                 4750 (60)       4750
startup                        615   598      580     618      606                     3017
offset                                                                 2436 (30)       2436
settling                       267   274      251     277      268                     1338
function                       219   230      209     228      213                     1098
loopgain                       191   155      98      238      174                     857
loopgain, fault replica_width  94    79       51      123      90                      437
loopgain, fault short_rz       96    75       55      110      87                      422
frontend                       82    81       70      85       80                      398
model                          213                                                     213
openloop                       6     5        4       6        4                       25
noise                          5     4        3       5        4                       22
logic                          5                                                       5
logic, fault p2_interlock      3                                                       3
flow                           0                                                       0
=============================  ====  =======  ======  =======  ======  ==============  =====
All benches                    1796  1502     1320    1689     1526    7186 (90)       15020
=============================  ====  =======  ======  =======  ======  ==============  =====

Whole CI runs, each ``bash .ci/run`` on a fresh clone with an empty HOME and the lock beside it:

============  ==========================================================================  ========
Commit        Change                                                                      CI (s)
============  ==========================================================================  ========
1aa8a94       before                                                                      1472
9c4b23a       the benches below, cmstep with both front ends at two corners               1216
8393643       configurations and builds side by side                                      1332
09aea72       KLU in the cmstep, settling and frontend decks, gmin stepping in loopgain   1095
============  ==========================================================================  ========

The run of 8393643 changed no bench, but every bench ran about 10% longer than in the run of 9c4b23a (``tools/bench_times.py`` on both), so the machine's own speed moves a whole run by about 100 s.

How the times were taken
------------------------

Each bench ran once at tt with ``signoff sim signoff/umaveld.toml BENCH --corner tt`` (offset and cmstep with ``--samples 0``, one nominal run), one thread per run and at most two runs at once, on an 8-core machine that other work shared. Times taken this way scatter by about 10% with that load. A run time is the bench's own time, which ``tools/bench_times.py`` reads from the run folder: ngspice's "Total elapsed time" where the log prints it, and otherwise the time from the creation of the run's log to the last change of its logs, the post script included. ``python3 tools/bench_times.py build/signoff/umaveld`` prints the same table for a whole ``signoff run``, with the mismatch samples summed and the planted faults' runs on rows of their own.

Variants of a bench were first run in ngspice on the deck that signoff wrote for the tt run, with one line changed and signoff's start-up file, and measured by the bench's own lines or post script. Each change kept below was then run through ``signoff sim`` from the committed bench.

What each bench costs
---------------------

The core time of a whole CI run is estimated from the tt run time of each bench and the number of runs that the configuration asks for. Every corner is taken at its tt time. The two circuit faults rerun pm_diff, which is the loop-gain bench at all five corners, and the interlock fault reruns the logic bench. The ota configuration adds five openloop runs, its DRC, LVS and extraction, and its layout fault.

=========  ==========================================  ==========  ========  ==========  ========
Bench      Runs in one CI run                          tt run (s)  Core (s)  tt run (s)  Core (s)
                                                       before      before    after       after
=========  ==========================================  ==========  ========  ==========  ========
startup    5 corners                                   426         2130      290         1450
cmstep     30 samples at tt, 30 at ss_hot              39          2340      39          2340
settling   5 corners                                   339         1695      339         1695
offset     30 samples at tt                            50          1500      33.5        1005
loopgain   5 corners, 10 more for the two faults       95          1425      95          1425
function   5 corners                                   144         720       102         510
model      1                                           89          89        89          89
noise      5 corners                                   2           12        2           12
openloop   5 corners, 5 more in the ota configuration  1.5         15        1.5         15
logic      1, 1 more for the interlock fault           2           4         2           4
flow       1                                           1           1         1           1
All                                                                9931                  8546
=========  ==========================================  ==========  ========  ==========  ========

Startup, cmstep, settling, offset and loopgain are 91% of the core time. The offset samples before the change ran 49 to 53 s each against 48 s for the nominal run, so 50 s is taken. After it, all 30 samples ran at tt (``signoff sim signoff/umaveld.toml offset --corner tt -j 2``) in 1005 s together. The ota configuration's whole run took 28 s at ``-j 1``. cm_mismatch now runs at tt and ff_cold with both ADC front ends in one deck, which doubles each cmstep run, so cmstep became the largest bench by far and took the changes below.

The wall time is not the core time over 8. The spec check runs every bench on all cores, but the faults check starts only after it has ended. It plants the three faults side by side with ``8 // 3 = 2`` cores each, so each circuit fault runs its five loop-gain corners in three rounds of about 95 s, near 330 s with the rebuilt layout and its extraction, while two to four cores stand idle.

Changes
-------

Each change keeps what its row measures, the whole stage with 0.2 ns clock gaps and 100 ps edges, and every figure that the rows and the datasheet read.

=========  =========  ==========  =========  =================  ==========  ==========
Bench      Corner     Run (s)     Run (s)    Figure             Before      After
                      before      after
=========  =========  ==========  =========  =================  ==========  ==========
startup    tt         426         292        error_pct          0.2262      0.22645
startup    ff_hot     450         287        error_pct          0.27336     0.27413
function   tt         144         102        error_pct          0.22679     0.22681
function   tt                                power_mw           1.76356     1.76357
function   tt                                P1D to P2 (ns)     0.2896      0.2893
function   tt                                CK2 to P2 (ns)     0.733       0.7328
function   ff_hot     152         99         error_pct          0.27337     0.27327
offset     tt         48          36         vos_mv             0.000077    0.000100
offset     tt         48          36         cm_worst_mv        11.117      11.432
offset     tt, 30     1500        1005       offset (sigma)     2.36        2.3603
offset     tt, 30                            offset_cm (worst)  18.5        18.903
=========  =========  ==========  =========  =================  ==========  ==========

The runs were these. Startup at tt before, function at both corners before and after, and offset nominal before and after are ``signoff sim`` runs of the benches as they stood and as they stand, at tt with ``--samples 0`` for the nominal offset. Startup at tt after is the tt deck rerun in ngspice with the new step cap, and startup at ff_hot before is the committed ff_hot deck rerun with the old cap. The 30 offset samples before are the last CI run's (sigma 2.36 mV, worst common mode 18.5 mV against the pin at sample 15) with its time estimated from three single runs, and after they are the 30-sample run above. Their run times are the sums over the 30 samples. offset_cm now reads against the source, which alone adds about 0.4 mV at sample 15.

- startup: the transient's step cap went from 100 ps to 500 ps. The clock edges set the steps, so the cap only stretches the quiet ends of each phase. ngspice took 11713 time points over the 1150 ns, a fifth of them rejected. A 200 ps cap gave 343 s at tt and moved error_pct by 0.0003. The run still simulates 1150 ns twice, both start-up cases in one deck, because the row samples from 1 us on.
- function: one warm-up period where there were two, and a step cap of 100 ps where it was 50 ps. Each alone moved error_pct by under 0.0001. A 500 ps cap ran in 72 s at tt but moved error_pct by 0.0007, so it was not taken.
- offset: three periods where there were four, and a first phase 1 of 5 ns where it was 25 ns, because the operating point is already phase 1. At tt sample 15, the worst common-mode sample of the last CI run, the offset moved from 1.92559 to 1.92562 mV and the worst common mode by 0.06 mV. The shorter first phase moved nothing by more than 0.001 mV. A 100 ps step cap would have saved another third but read the worst common mode 0.16 mV low, since the kick at the CK2 edge lasts about 50 ps.
- offset: the output common mode (cm_start_mv, cm_worst_mv) is now measured against the node of the 0.6 V VOCM source, not the VOCM pin, which sits behind 100 ohm and moves with every kick. At tt nominal, cm_worst_mv went from 11.117 mV (pin, four periods) to 11.432 mV. The reference alone adds 0.36 mV in the same period, and the shorter run takes 0.04 mV off.

CI ordering
-----------

``make signoff`` now gives ``signoff run`` twice as many jobs as cores (``JOBS`` in the Makefile). signoff gives each planted fault a third of ``-j``, and the faults check starts only after the spec check has ended. At ``-j 8`` each circuit fault ran its five loop-gain corners two at a time, in three rounds, while the other cores stood idle. At ``-j 16`` each fault gets five, so both run all their corners at once, ten runs on eight cores. In the spec check the extra runs only share the cores, because every simulation is one thread. A run's time as ``tools/bench_times.py`` reads it then includes its share of the wait, so a CI run's table reads long, and the times above come from runs one to a core.

The configurations now run side by side, each into its own log, which ``make signoff`` prints in order once its run has ended. The ota configuration's 20 to 30 s then overlap the stage's spec check, and pytest, the rule measure, the layout and the flow run side by side before it (``make -j 4``).

Changes to the settling, cmstep and frontend benches
----------------------------------------------------

These benches changed with the output common-mode work, and their warm-ups, held phases and step caps were cut at the same time. Each figure is from ``signoff sim signoff/umaveld.toml BENCH --corner C`` on the bench before and after the change, with the cells of commit 7eb0152, whose outputs carried 0.3 pF a side (0.45 pF since). Run times were taken with other runs on the machine, so they scatter by about 10%.

=========  ===========================================  =======  =======  ====================  ==========  ==========
Bench      Change                                       Run (s)  Run (s)  Figure, corner        Before      After
                                                        before   after
=========  ===========================================  =======  =======  ====================  ==========  ==========
settling   two warm-up periods where there were four,   344      199      settle_ns, tt         11.513      11.512
           held phases of 150 ns where they were 300                      cm_error_mv, tt       20.033      20.040
                                                                          cm_settled, tt        0.262       0.231
settling   step cap 100 ps where it was 50 ps           199      130      settle_ns, tt         11.512      11.506
                                                                          cm_error_mv, tt       20.040      20.099
cmstep     one warm-up period where there were two      87       66       cm_worst_mv, tt       19.965      20.015
cmstep     first phase 1 of 5 ns where it was 25 ns     66       59       cm_worst_mv, tt       20.015      20.015
cmstep     step cap 200 ps where it was 50 ps           59       42       cm_worst_mv, tt       20.015      20.015
                                                                          cm_worst_mv, ff_cold  19.343      19.389
frontend   one warm-up period where there were two,     121      92       cm_error_g376, tt     22.590      22.614
           a held phase of 110 ns where it was 120                        cm_error_g94, tt      41.234      41.269
frontend   step cap 200 ps where it was 50 ps           92       49       cm_error_g376, ff     26.96       26.99
=========  ===========================================  =======  =======  ====================  ==========  ==========

- settling: the differential output is within 1 uV of its value at 300 ns after 100 ns of a held phase, and the common mode within 0.05 mV after 150 ns, so the held phases measure the same final values. A 200 ps cap moved settle_ns by 0.03 ns, so the settling bench keeps 100 ps.
- cmstep: the first phase 2 now steps the ADC capacitors from zero to minus full scale, and the judged step follows one period later. Its hold window is therefore a half-scale step where it was no step, and the full-scale step, which sets the row, moved by 0.05 mV.
- frontend: ff in the table is ff_cold. Its figure before is the gate sweep's run of the same deck timing with the 50 ps cap, and its run times are at tt before and at ff_cold after.
- loopgain: the deck injects into both front-end copies in each AC sweep, which kept its time at 95 s at tt with twice the cases.

Solvers and start of the operating point
----------------------------------------

=========  ============================================  =======  =======  ===================  ==========  ==========
Bench      Change                                        Run (s)  Run (s)  Figure, corner       Before      After
                                                         before   after
=========  ============================================  =======  =======  ===================  ==========  ==========
loopgain   operating points start at gmin stepping       157      130      every pm_ and ugf_,  equal      equal
           (``.options noopiter``)                                         ss_cold
cmstep     KLU in place of the default solver            49.6     41.0     cm_worst_mv, tt      18.29       18.29
settling   KLU                                           133.4    120.7    settle_ns, tt        11.659      11.660
                                                                           cm_error_mv, tt      18.716      18.718
frontend   KLU                                           49       46       cm_error_g376, tt    20.650      20.650
startup    KLU, not taken                                303      345+     error_pct, tt        0.23707     not read
offset     two periods where there are three, not taken  37.8     26.7     offset_cm, tt        15.468      15.180
=========  ============================================  =======  =======  ===================  ==========  ==========

Each pair ran side by side on the same machine with other runs, with the cells of commit 9c4b23a. The offset times are the means of 30 samples. The frontend's time before is a run at ff_cold and its time after a run at tt, so only its figures compare. KLU made the startup bench slower, so that bench keeps the default solver. Two periods of the offset bench left the offset sigma at 2.3603 mV but moved the worst common mode of sample 15 by 0.29 mV, so the bench keeps three. The noise deck cannot take KLU, because KLU breaks .noise.


