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
d19306d       class-AB second stage, cm_mismatch at ff_hot, the shorter runs below        1010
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

``make signoff`` gave ``signoff run`` twice as many jobs as cores (``JOBS`` in the Makefile) until the circuit faults were aimed at one loop-gain corner, and one job a core since (Changes for the core-time budget, below). signoff gives each planted fault a third of ``-j``, and the faults check starts only after the spec check has ended. At ``-j 8`` each circuit fault ran its five loop-gain corners two at a time, in three rounds, while the other cores stood idle. At ``-j 16`` each fault got five, so both ran all their corners at once, ten runs on eight cores. In the spec check the extra runs only share the cores, because every simulation is one thread. A run's time as ``tools/bench_times.py`` reads it then includes its share of the wait, so a CI run's table reads long, and the times above come from runs one to a core.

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
loopgain   operating points start at gmin stepping       157      130      every pm\_ and       equal       equal
           (``.options noopiter``)                                         ugf\_, ss_cold
cmstep     KLU in place of the default solver            49.6     41.0     cm_worst_mv, tt      18.29       18.29
settling   KLU                                           133.4    120.7    settle_ns, tt        11.659      11.660
                                                                           cm_error_mv, tt      18.716      18.718
frontend   KLU                                           49       46       cm_error_g376, tt    20.650      20.650
startup    KLU, not taken                                303      345+     error_pct, tt        0.23707     not read
offset     two periods where there are three, not taken  37.8     26.7     offset_cm, tt        15.468      15.180
=========  ============================================  =======  =======  ===================  ==========  ==========

Each pair ran side by side on the same machine with other runs, with the cells of commit 9c4b23a. The offset times are the means of 30 samples. The frontend's time before is a run at ff_cold and its time after a run at tt, so only its figures compare. KLU made the startup bench slower, so that bench keeps the default solver. Two periods of the offset bench left the offset sigma at 2.3603 mV but moved the worst common mode of sample 15 by 0.29 mV, so the bench keeps three. The noise deck cannot take KLU, because KLU breaks .noise.



Changes for the core-time budget
--------------------------------

The plan's core-time budget (Steps) holds one CI run of ``signoff/umaveld.toml`` to 7,450 s of core time, bench by bench, with cm_mismatch also at ff_hot and one more planted fault to come (1,000 s for all faults). The changes below cut what a run costs, not what it covers. Each bench still simulates the whole stage, with both ADC front ends where it had them, at the 0.2 ns clock gap with 100 ps edges, at every corner and sample that its rows ask for, and prints every figure that the rows and the datasheet read.

========  =============================================  =======  =======  ==============================  ==========  ==========
Bench     Change                                         Run (s)  Run (s)  Figure, corner                  Before      After
                                                         before   after
========  =============================================  =======  =======  ==============================  ==========  ==========
startup   relative tolerance 1e-3 where it was 1e-4,     309      136      error_pct, tt                   0.23707     0.23725
          run to 1100 ns with two samples a case where   356      176      error_pct, ff_cold              0.26615     0.26527
          it ran to 1150 ns with three                   340      156      error_pct, ff_hot               0.28549     0.28485
                                                         337      167      error_pct, ss_cold              0.21000     0.21009
                                                         336      162      error_pct, ss_hot               0.22032     0.22039
function  step cap 200 ps where it was 100 ps            101      82       error_pct, tt                   0.23737     0.23740
                                                                           power_mw, tt                    1.82876     1.82876
                                                                           CK2 to P2 (ns), tt              0.7326      0.7323
                                                         109      78       error_pct, ff_hot               0.28545     0.28539
                                                                           power_mw, ff_hot                2.1924      2.1925
offset    step cap 200 ps where it was 50 ps, run to     37       22       vos_mv, tt                      -0.0045496  -0.0045543
          128.6 ns where it ran to 130 ns                                  cm_worst_mv, tt                 10.434      10.476
                                                         1117     637      offset (sigma), tt, 30          2.360333    2.360333
                                                                           offset_cm (worst), tt, 30       15.468      15.455
cmstep    run to 79.5 ns, ahead of the second falling    35       29       cm_worst_mv, tt                 18.285      18.297
          CK2 edge, where it ran to 81 ns, and step cap  39       29       cm_worst_mv, ff_cold            18.393      18.407
          500 ps where it was 200 ps                     36       28       cm_worst_mv, ff_hot             22.654      22.689
                                                                           cm_worst_mv, ff_hot, sample 15  27.501      27.550
========  =============================================  =======  =======  ==============================  ==========  ==========

The runs were ``signoff sim signoff/umaveld.toml BENCH --corner C`` (``--samples 0`` for the nominal offset and cmstep) on the benches of commit 17f11b7 (before) and as they stand (after), with the extracted ota and the flow's phasegen. At tt, each pair ran side by side on the same machine. The other corners of startup ran with ``--corner ff_cold,ff_hot,ss_cold,ss_hot -j 2`` before and ``--corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`` after, the function at ff_hot and the cmstep at ff_cold and ff_hot one after the other, while up to eight other simulations shared the machine, so those times compare only pair by pair. The 30 offset samples ran with ``--samples 30 -j 2``, and their run times are the sums over the samples. Sample 15 at ff_hot after is from ``signoff sim signoff/umaveld.toml cmstep --corner ff_hot --samples 30 -j 1`` (799 s for the 30 samples), and before from the same sample's deck with the bench's old tran line and measures, run in ngspice.

- startup: the row reads samples held on the ADC capacitors of a stage that has long started, so its deck solves to a relative tolerance of 1e-3 in place of the configuration's 1e-4. With a 1 ns cap over 1150 ns that took the Newton iterations at tt from 37918 to 17225 and the time points from 10866 to 4836, and with the committed 500 ps cap it moved each sample by 9 uV or less at the five corners. At 1e-4 every sample from 1 us on read the same to 1 uV in each case, so the run ends after the second sample of each case, at 1100 ns. No corner stopped on a time step too small.
- function: the 200 ps cap took the Newton iterations at tt from 29828 to 24134. The printed P1D-to-P2 gap moved by 0.0001 ns or less at both corners.
- offset: the two changes took the Newton iterations of sample 15 from 10421 to 6115. Over the 30 samples the worst common mode moved by -0.08 to +0.09 mV a sample and the offset by 0.00005 mV or less. Time points forced every 10 ps and every 2 ps across the kick at the CK2 edge read the worst common mode at tt nominal 0.15 and 0.19 mV above the 50 ps cap, so the reading of that 50 ps peak moves by about as much with where the time points land, more than the 200 ps cap moved it. A 500 ps cap moved the worst common mode by -0.03 and -0.04 mV (nominal and sample 15) for 12 to 13% fewer iterations than 200 ps, and was not taken.
- cmstep: the step window ends 0.5 ns before the second falling CK2 edge, which the deck now takes as the first falling edge plus one period instead of simulating it. The edges of the next phase 1 were a seventh of the run's time points. With both changes the Newton iterations at tt went from 4275 to 2995. A 1 ns cap took only 3% more off and moved sample 15 at ff_hot by -0.10 mV.

Tried and not taken
~~~~~~~~~~~~~~~~~~~

- One deck a sample for offset and cmstep at tt. The zero-input common mode that offset_cm reads depends on what the ADC capacitor held and on how long the stage has run, and the step depends on a warm-up period before it. On the nominal tt circuit, with both front-end copies, the cmstep clocks and a 200 ps cap: a zero-input period after the plus full-scale step read the boot copy's worst common mode at 12.13 mV, where a third zero-input period reads 10.53 mV; a step in the first period, with no hold period before it, read 17.54 and 18.52 mV (boot, gate) where the step after the hold period reads 16.75 and 18.28 mV; and reading the zero-input common mode in the second period moved it by -0.26 mV (13.06, 10.27 and 10.53 mV in the three periods), as the three-period choice above found in sample 15. A deck that keeps all three conditions needs the offset copy beside both step copies for two and a half periods, where the two decks simulate one copy for two and a half periods and two copies for one and a half, so it costs more than the two decks. Offset and cmstep stay two decks at tt, and cmstep also runs at ff_cold and ff_hot.
- A relative tolerance of 1e-3 in the cmstep deck moved cm_hold_boot_mv at tt from 15.59 to 14.98 mV and cm_worst_mv by +0.13 mV, in the function deck error_pct by -0.0004 and the CK2-to-P2 delay by +0.0085 ns, and in the offset deck (500 ps cap) the worst common mode by -0.08 mV. Those figures read fast edges, where the tolerance sets the steps.
- A looser tolerance for the offset deck's two warm-up periods alone, through ngspice's ``stop``, ``option`` and ``resume``: the resumed run keeps the tolerance that it started with.
- An iteration limit of 20 per time point (``itl4``) left the cmstep run's iterations as they were. No time point failed to converge; the rejected ones were rejected on truncation error.
- A 2 ns cap on the startup deck at 1e-4 saved nothing against 1 ns and moved error_pct by -0.0012.
- KLU left the offset deck's iterations as they were, and ``noopiter`` took 2% off them.

Planted faults
~~~~~~~~~~~~~~

Both circuit faults reran the pm_diff row, which is the loop-gain bench at five corners, about 430 s of core time for the two in the CI run of 09aea72. They now fail the row pm_diff_ff_cold, which holds the same figure to the same 55 degrees at ff_cold alone, where the clean margin is least (65.04 degrees in the datasheet). The spec check's clean run serves the faults check, so each fault costs one loop-gain run at ff_cold, 75 to 79 s. The differential margin under each fault, from ``signoff sim signoff/umaveld.toml loopgain --corner ff_hot,ff_cold,tt,ss_hot,ss_cold -j 2`` in a copy of the project with the fault's patch applied (and, for short_rz, the layout rebuilt):

==============  ======  =======  ======  =======  ======
Fault           tt      ff_cold  ff_hot  ss_cold  ss_hot
==============  ======  =======  ======  =======  ======
short_rz        49.96   49.09    52.36   47.55    51.69
replica_width   57.23   53.80    58.23   56.72    62.47
==============  ======  =======  ======  =======  ======

The replica fault fails at ff_cold alone, by 1.2 degrees. The row alone, run as the faults check runs it (``signoff run signoff/umaveld.toml --only =spec --items=pm_diff_ff_cold``), passed on the project with 65.04 degrees and failed on the copy with the wide replica with 53.80 degrees, in 70 and 67 s. The openloop bench also prints a margin (pm_beta_deg, the ota alone at the feedback factor of 0.42 with the phase-2 load), which runs in 2 s. It read 74.9 to 84.0 degrees clean, 55.9 to 59.3 with Rz shorted and 63.7 to 72.4 with the wide replica, 6.9 to 10.3 degrees above pm_diff at the same corner, so a row on it would need a limit of its own near 65 degrees; the faults stay on pm_diff's figure and limit.

``JOBS`` in the Makefile is the number of cores again. Each fault gets ``8 // 3 = 2`` cores, and ``8 // 4 = 2`` once a fourth comes, which is enough for one run, and every run in the spec check has its own core, so a CI run's ``tools/bench_times.py`` table gives each run's own time.

Core time of one CI run
~~~~~~~~~~~~~~~~~~~~~~~

Estimated bench by bench against the plan's budget. A run time is the tt time after the changes, from the pairs above or from a single ``signoff sim`` run at tt with two others beside it (settling 117 s, frontend 48 s, loopgain 85 s), and every corner is taken at it. Offset at tt and cmstep at ff_hot are the sums of their 30-sample runs, cmstep at tt is 30 times its nominal run, and cmstep at ff_cold is taken at its ff_hot sum. model, logic, flow, openloop and noise are from the CI run of 09aea72, halved, because its runs shared their cores.

=============================  ============================================  ========  ========  ==========
Bench                          Runs in one CI run                            Run (s)   Core (s)  Budget (s)
=============================  ============================================  ========  ========  ==========
settling and frontend          5 corners each                                117, 48   825       1,200
startup                        5 corners                                     136       680       750
function                       5 corners                                     82        410       500
loopgain and openloop          5 corners each                                85, 1     430       500
offset and cmstep at tt        30 samples each                               21, 29    1,507     1,200
cmstep at ff_cold and ff_hot   30 samples each                               27        1,598     2,000
planted faults                 loopgain at ff_cold twice, logic once         77, 2     156       1,000
model, logic, flow, noise      1, 1, 1 and 5 corners                                   120       300
All                                                                                    5,726     7,450
=============================  ============================================  ========  ========  ==========

The plan has no line of its own for the frontend bench, so it stands with settling, which runs the same measure. The ota configuration adds five openloop runs, its DRC, LVS and extraction, and its layout fault, and the short_rz fault rebuilds the layout and extracts it before its loop-gain run; none of these is in the table.

Offset and cmstep at tt take 1,507 s against their 1,200, because they stay two decks (Tried and not taken), and the two mismatch lines together take 3,105 s against 3,200. Every other line is within its budget, and the whole run within 7,450 s with 844 s left in the faults' line for the fault still to come.

These figures were taken on the stage before its class-AB second stage, where cm_mismatch missed at ff_hot (6 of 30 samples over 25 mV, worst 27.55 mV at sample 15, bootstrapped front end). The class-AB stage meets it in every sample (below).

The class-AB stage in CI
------------------------

The class-AB second stage changed what the planted circuit faults do. With its larger second-stage gm, the shorted Rz leaves pm_diff under 55 degrees at ss_cold alone (53.7 degrees on the extracted ota, 55.8 to 58.1 at the other corners on the schematic), and the replica at twice its width no longer moves pm_diff under 55 degrees anywhere (59.4 at ff_cold). The fault rows are therefore pm_diff_ss_cold, the same figure and limit at ss_cold alone, for the shorted Rz and for the new fault with the level-shift capacitors on the other side's stage-1 output (38.0 degrees at ss_cold), and cm_static, the static output common mode at the open-loop bench's operating point within the plan's 5 mV, for the replica (15.6 to 23.8 mV off over the corners, about 3 s a run).

Run time of each bench in the CI run of commit d19306d, which took 1010 s on 8 cores, read by ``python3 tools/bench_times.py build/signoff/umaveld`` from that run's folders. signoff ran one job a core, so each time is the run's own. The spec check took 827 s and the faults check 126 s.

=============================  ===  =======  ======  =======  ======  ==============  =====
Bench                          tt   ff_cold  ff_hot  ss_cold  ss_hot  Samples (runs)  Total
=============================  ===  =======  ======  =======  ======  ==============  =====
cmstep                                                                2795 (90)       2795
startup                        166  165      157     164      173                     826
settling                       141  145      143     153      147                     729
offset                                                                725 (30)        725
function                       99   105      99      106      99                      508
loopgain                       109  81       52      140      83                      464
frontend                       47   48       44      48       46                      233
loopgain, fault cls_cross                            120                              120
loopgain, fault short_rz                             118                              118
model                          110                                                    110
openloop                       9    4        3       8        5                       28
noise                          4    3        4       6        3                       21
openloop, fault replica_width  3    3        2       4        2                       14
logic                          3                                                      3
logic, fault p2_interlock      3                                                      3
flow                           0                                                      0
All benches                    693  554      504     867      557     3520 (120)      6695
=============================  ===  =======  ======  =======  ======  ==============  =====

The cmstep runs took 951 s at tt, 957 s at ff_cold and 887 s at ff_hot, summed over each corner's 30 samples. Against the plan's budget, line by line:

=============================  ========  ==========  ============
Line                           Core (s)  Budget (s)  Left (s)
=============================  ========  ==========  ============
settling and frontend          962       1,200       238
startup                        826       750         -76
function                       508       500         -8
loopgain and openloop          492       500         8
offset and cmstep at tt        1,676     1,200       -476
cmstep at ff_cold and ff_hot   1,844     2,000       156
planted faults                 255       1,000       745
model, logic, flow, noise      134       300         166
All                            6,695     7,450       755
=============================  ========  ==========  ============

The whole run is within 7,450 s, and three lines are over their own budget. Offset and cmstep at tt stay two decks (Tried and not taken), and with the class-AB stage the runs of the transient benches take a tenth to a quarter longer than in the estimate above, which was taken on the stage before it (settling 141 to 153 s against 117 s, startup 157 to 173 s against 136 s, cmstep about 31 s a sample against 27 to 29 s). The faults' line leaves out the layout rebuild and extraction of the two faults that patch the ota, which ran inside the faults check's 126 s. The other configurations added the ota's five openloop runs and its DRC, LVS, extraction and layout fault, 29 s of wall time in all.
