CI time
=======

CI runs ``bash .ci/run``: the Python packages, pytest, our layout-rule script and ``signoff run`` on every configuration in ``signoff/``, each with ``-j $(nproc)``. On 8 cores it took 1472 s. It must come down to 20 minutes or less, so that a second configuration of the same size fits in the 30 minutes that CI aims at. Nearly all of that time is the transistor benches of ``signoff/umaveld.toml``.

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

Startup, cmstep, settling, offset and loopgain are 91% of the core time. The offset samples before the change ran 49 to 53 s each against 48 s for the nominal run, so 50 s is taken. After it, all 30 samples ran at tt (``signoff sim signoff/umaveld.toml offset --corner tt -j 2``) in 1005 s together. The ota configuration's whole run took 28 s at ``-j 1``. cm_mismatch is becoming a row at tt and ff_cold with both ADC front ends in one deck. That doubles each cmstep run and adds about 2300 s of core time, which makes cmstep the largest bench by far.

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

Running the configurations side by side was weighed and left out: the ota configuration takes 28 s and the three stub configurations under one second.

Estimate
--------

No whole CI run was made for this page: at 1472 s on all 8 cores it is out of reach on a shared machine. The estimate below runs the spec check's runs in signoff's order, tt times for every corner, through a model of the cores shared among the runs in flight, and adds the faults check's rounds of loop-gain runs and 30 s for the rebuilt layout and its extraction. Scaled to the last CI run, which the model puts 10% long, and with 160 s for the packages, the layout, the flow, the tests and the small configurations, it gives this.

=======================================================  =============  ===========
Case                                                     Core time (s)  CI wall (s)
=======================================================  =============  ===========
Before (the last CI run, measured)                       9931           1472
Bench changes here, ``-j 8``                             8546           1320
Bench changes here, ``-j 16``                            8546           1160
The same, with cmstep doubled by the second front end    10890          1420
The same, with the proposals below                       8970           1200
Bench changes and proposals, ``-j 16``, cmstep as now    6870           980
=======================================================  =============  ===========

The changes here bring CI under 20 minutes as the configuration stands, with about 40 s to spare. Once cm_mismatch runs both front ends, cmstep alone adds about 260 s, and CI stays near 20 minutes only with the proposals for settling, cmstep and loopgain below.

Proposals for benches owned elsewhere
-------------------------------------

These were measured on the tt decks of the benches as they stand, rerun in ngspice with the change. None is committed.

=========  ==========================================  ==========  ==========  ===============================================
Bench      Change                                      Run (s)     Run (s)     Figures before and after, tt
                                                       before      after
=========  ==========================================  ==========  ==========  ===============================================
settling   held phases of 100 ns instead of 300 ns     339         230         settle_ns 11.4339 and 11.4330, cm_error_mv
                                                                               53.568 and 53.568, cm_error_boot_mv 16.658 and
                                                                               16.513, fold_min_v 0.8895 and 0.8895
settling   the same, and two ordinary periods fewer    339         187         settle_ns 11.4330, cm_error_mv 53.562,
                                                                               cm_error_boot_mv 16.514, fold_min_v 0.8895
cmstep     first phase 1 of 5 ns instead of 25 ns      42          36          cm_worst_mv 15.4747 and 15.4747 nominal, 21.2198
                                                                               and 21.2198 at sample 15, every figure equal
loopgain   both front ends in each AC sweep            95          about 50    not run (estimate)
=========  ==========================================  ==========  ==========  ===============================================

- settling: the measure needs 100 ns of held phase (``HELD_MIN_S``), and the step's final value moved by under 0.00001 V. The held phases cost about two thirds as much per nanosecond as the ordinary periods, since the steps stay at the 50 ps cap there. Together the two changes take 45% off the bench, about 760 s of core time at five corners.
- cmstep: the operating point is already phase 1, so the first 25 ns of phase 1 change nothing. Both warm-up periods are needed as they stand, because the first puts minus full scale on the ADC capacitor and the second is the held window that the row judges. The shorter start saved 3 to 6 s a run, about 300 s of core time over 60 samples, and about 600 s once both front ends are in the deck.
- loopgain: the deck's 28 AC sweeps each redo the operating point, and that is nearly all of its time. With every ``ac`` replaced by ``op`` the deck ran in 92 s of its 95 s, and with 10 points a decade in place of 20 it ran in the same time. The two front ends are two copies of the stage in one circuit, so each loop state could inject into both copies in the same sweep, which halves the operating points. The loop-gain runs also hold the faults check's tail, so this would shorten the wall time by about 130 s as well as the core time by about 700 s.
- settling and cmstep measure the output common mode against the VOCM pin (``v(vocm_boot)``, ``v(vocm)``), where Umaveld architecture (Benches) has them measured against the source. Against the source, the offset bench's worst common mode reads 0.36 mV higher at tt.
