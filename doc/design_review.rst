Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the specification. Each finding below was folded into the plan. These tables keep the failing case, how serious it was, what was done about it, and the row or run that now covers it. A second reading of the plan added the cases S1 to S3. The first cut, whose stage 1 had become a folded cascode, was reviewed again (F1 to F3, n1 to n6, with H1 and H2 from our own runs of the first cut under a clock and an ADC load that the benches did not use then), and the changes made for those cases had a review of their own (C1 to C6).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M11 at L = 0.5 um puts 0.35 to 0.45 pF of gate on the stage-1 output, so the second pole lands at 1.2 to 1.3 times the crossover (42 to 52 degrees, settling 21 to 23 ns at ss_hot).
     - serious
     - M11 and M13 near L = 0.2 um, stage-1 node held to 0.2 pF, gain taken in stage 1 with cascoded loads, Cc 0.6 to 0.8 pF, Rz 1.2 to 1.4 over gm11.
     - pm_diff and settling rows, every corner
   * - R2
     - Transmission gates at 0.6 V, ss, 0 C, 1.14 V sit at threshold on both devices. A gate sized at the range ends reads 2 to 3.6 kohm there and costs 12 to 36 degrees at 100 MHz.
     - serious
     - Switch lengths and widths taken from a one-device sweep at ss_cold between 0.55 and 0.62 V (make sweep, table in Switch sweep), with the switch capacitance carried into the loads.
     - loopgain bench at ss_cold at zero and full-scale output, the sweep table
   * - R3
     - The output reset kicks the stage-1 outputs through Cc, stage 1 cannot restore them within phase 1, and the output common mode starts phase 2 40 to 100 mV off.
     - serious
     - A P1 transmission gate between O1P and O1N inside the opamp.
     - output_cm row (settling.cm_error_mv), and cm_start_mv printed by the offset bench for every mismatch sample
   * - R4
     - A start-up bench that reads only the output common mode passes a stage stuck in phase 1 or with railed outputs.
     - serious
     - The startup row compares the sampled output with twice a nonzero input from 1 us on, with EN high through the supply ramp and with EN rising after it.
     - startup row
   * - R5
     - In phase 1 the common-mode load falls from about 1.3 pF to 0.3 pF and the common-mode loops lose 15 to 35 degrees.
     - serious
     - Both common-mode loops are broken and judged frozen in phase 1 and in phase 2.
     - pm_cm1 and pm_cm2 rows, each printed in both phases
   * - R6
     - With a stage-2 loop gain near one the loop crosses at its own VCMFB2 pole (32 to 44 degrees).
     - serious
     - Detector-to-VCMFB2 gain near 0.3 through a degenerated OTA, and the VCMFB2 pole at three times the crossover or more.
     - pm_cm2 row
   * - R7
     - With a 1 ns clock gap the P2 interlock is never exercised, and EN falling inside phase 2 overlapped P1 with P2.
     - serious
     - Two-way interlock in phasegen, P1D from a kit delay cell, fed back from the driven phase lines.
     - function bench prints the P1D-to-P2 gap; logic_bench drives CK2 0.1 ns after CK1 falls, overlapping clocks and EN falling in phase 2, and the planted P2 interlock fault fails it
   * - R8
     - Cc of 0.4 pF leaves the opamp's sampled noise at 235 to 280 uV and the SNR short of the 62 dB stretch row.
     - serious
     - Cc of 0.6 to 0.8 pF, and the model takes its noise from .noise.
     - noise stretch row, model_sndr stretch row (58.5 dB, missed: the sampled noise is 424 uV rms)
   * - m1
     - Mirror legs at other drain voltages than their diodes cost 5 to 15 mV of output common mode.
     - minor
     - Loop-setting legs run at the drain voltage of their diode, and 8 mV of the 25 mV is kept for static error.
     - output_cm row
   * - m2
     - A small hand-made switch in the bench hides the 1 pF ADC load from the loop.
     - minor
     - The bench ADC sampler is a bootstrapped kit NMOS of at most 200 ohm with 1 pF cap_cmim.
     - settling and function benches
   * - m3
     - The feedback factor is 0.42 with the input pair's gate, not 0.45.
     - minor
     - Budgets redone at 0.42.
     - loopgain bench
   * - m4
     - rsil rises about 40% at ss_hot.
     - minor
     - Rz of 1.2 to 1.4 over gm11, 40 to 60 squares. The first cut had 60 squares, about 1.5 over gm11, which gave 62 degrees at tt. As built Rz is 125 squares (0.96 by 120 um), about 2.9 over gm11, because the transmission-gate front end and the best-case passives at ss took margin (Design failures).
     - pm_diff row at ss_hot, and the planted fault that shorts Rz
   * - m5
     - CK2 to P2 takes 0.5 to 0.7 ns with the large phase-2 gates.
     - minor
     - 0.7 ns kept in the settling budget.
     - settling row, counted from the CK2 pin
   * - m6
     - rhigh at ff_hot is 0.63 of typical, so the detector load falls to 6.3 times the output resistance.
     - minor
     - Detector resistors at 16 times the output resistance at tt.
     - dc_gain and output_cm rows at ff_hot
   * - m7
     - The bench's 1 pF cap_cmim is 1.1 pF at the worst-case corner.
     - minor
     - Kept, since it is stricter than the specification.
     - settling row at the slow corners

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 25 mV output common-mode budget has no share for mismatch, and no bench measured the output common mode under mismatch. A replica of M11 at a tenth of its area moves I2 by a few percent per sigma, and the stage-2 loop corrects that only partly.
     - serious
     - The offset bench prints the worst output common mode throughout amplification for every mismatch sample, and the project row offset_cm holds each sample to 25 mV. It held: 30 samples at tt reach 31.0 mV, so the row is open until the replica and both loops' matched devices are sized for a mismatch share.
     - offset_cm row (open)
   * - S2
     - The specification binds six rows on the extracted circuit, but only one row was planned on the drawn ota. Layout capacitance on the stage-1 outputs or on VCMFB2 leaves the DC gain alone and can cost phase margin or settling unseen.
     - serious
     - Once the ota is drawn, the settling, openloop and loopgain benches use its extracted netlist at all five corners, and the six rows stay open until they do.
     - the ota layout item of the pending list
   * - S3
     - phasegen has no reset pin, so with EN high from power-up an ordinary binary hold counter starts unknown in simulation, and in silicon can wake in an unused state.
     - serious
     - The start-up hold of the phasegen RTL is a four-stage shift register that shifts in ones and is cleared by EN low, so any state flushes in four clocks, and its reset test also runs with EN high from time zero. It is built, and the startup row runs EN high through the supply ramp with the flow's netlist.
     - logic_reset row, startup row

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each folding source carried half the tail plus one sink (155 uA against a 180 uA tail at tt), so on a full-scale step one folding cascode carried under 1 uA for 3.7 ns at ss_cold and the output common mode took a +19 mV bump 6.6 ns into amplification.
     - serious
     - The tail is 34 fingers (170 uA), the sinks 23 (115 uA) and M3/M4 200 uA, 1.18 times the whole tail. Every current source keeps 50 mV above VDSAT at ss_cold and at ss, 1.26 V (Headroom).
     - settling bench, which prints the least folding-node voltage of both steps (fold_min_v); the headroom bench at ss_cold and at ss, 1.26 V
   * - F2
     - The output common mode under mismatch had no budget, and no bench combined mismatch with a full-scale step. About 6 mV sigma reached the output through a stage-2 loop of 20 dB.
     - serious
     - The cmstep bench runs one full-scale step for every sample; the cm_mismatch row holds its worst output common mode to 25 mV in 30 fixed-seed samples at tt and at ss_hot. The replica PMOS is 4 of M11's 20 fingers, the stage-2 loop has an undegenerated pair with cross-coupled loads (about 32 dB), and the stage-1 loop cancels its tails with a mirror. On the schematic the static output common mode is 2.0 mV sigma at tt and 2.3 mV at ss_hot (100 samples of the headroom bench), so the 2 mV budget holds at tt and is 0.3 mV over at ss_hot; the row holds with 4.2 mV to spare.
     - cm_mismatch and offset_cm rows
   * - F3
     - The phase-edge kicks were set by switch charge, and no width ratio cancels them at every corner.
     - serious
     - Half-size dummies on the complementary phase beside the output reset, the O1 reset, the summing-node switches, the Cf switches, the Cs short and the input switches; the complements in phasegen come through inverter chains matched to their phases, within 1 to 20 ps. With the bootstrapped front end the kicks from the settled value are still 15 to 21 mV against the 10 mV aimed at (Design failures, kicks).
     - output_cm row at every corner with both ADC front ends (the bench also prints kick_boot_mv and kick_gate_mv)
   * - H1
     - With a 0.2 ns clock gap the end of phase 1 fell inside amplification and the output common mode reached 82 mV at tt.
     - serious
     - The stated smallest gap is 0.2 ns in both directions, every transient bench runs at it, and the P1 kick is cut at its cause (F3).
     - settling, function, startup, offset and cmstep benches, all at the 0.2 ns gap
   * - H2
     - With a plain transmission gate as the ADC's switch the output common mode reached 25 to 36 mV.
     - serious
     - The settling bench drives two copies of the stage, one with the bootstrapped NMOS and one with a kit transmission gate of 94 ohm at 0.6 V at ss_cold, and prints the worse; the loop-gain bench also loads both. With the transmission gate the output common mode misses 25 mV at every corner (Design failures, transmission-gate front end), and the row is pending.
     - output_cm and settling rows (worse of both front ends); pm_diff, pm_cm1 and pm_cm2 rows (both front ends)
   * - n1
     - The note that read the phase-2 stage-1 common-mode loop as having one unstable open-loop pole was wrong: the loop is an ordinary negative loop at ss_cold (+56.5 dB at 1 Hz, 73 degrees).
     - minor
     - The note is corrected below.
     - pm_cm1 row in both phases
   * - n2
     - The replica's source MN1 was out of saturation at ss_cold, so M11 carried 314 uA instead of 350; M3, MD and the cmfb1 tails had 11 to 26 mV to saturation.
     - minor
     - Every current source keeps 50 mV or more above VDSAT: at least 52 mV at ss_cold and 54 mV at ss, 1.26 V.
     - headroom bench (make headroom), table in Headroom
   * - n3
     - The input common-mode range of 0.55 to 0.65 V was stated but never run.
     - minor
     - The transient benches take the input common mode as a parameter, and both ends run at ss_cold and ff_hot with the crossings.
     - crossings run (Crossings)
   * - n4
     - VREF1 is measured down from VDD but was decoupled to VSS.
     - minor
     - VREF1 is decoupled to VDD in the umaveld cell.
     - the umaveld cell
   * - n5
     - Extraction adds wiring on each stage-1 output and on VCMFB1, which costs pm_diff and pm_cm1.
     - minor
     - At least 58 degrees of pm_diff and 50 of pm_cm1 on the schematic at every corner; the rows are judged on the extracted ota.
     - pm_diff, pm_cm1 rows on the extracted ota
   * - n6
     - MIM area is about 6400 um^2, 62% of it the decoupling.
     - minor
     - Kept; the drawn ota holds only its own capacitors.
     - the ota layout

Review of the changes
---------------------

The changes made for the cases above (the cmfb1 cancelling mirror and fixed replica current, the cmfb2 pair with cross-coupled loads and lag capacitor, the resized folded stage, the dummies, the phasegen complements, the replica at 4 of 20 fingers, and the benches at the 0.2 ns gap with both front ends) were reviewed by a reviewer who had no part in them. The reviewer read the specification, the plan, the first-cut review, the cells and the benches, worked the cases by hand and confirmed them with single-bench runs. It found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The loop-gain bench loaded the stage with the bootstrapped front end only. With the transmission-gate front end pm_diff was 50 degrees at ff_cold on the schematic.
     - serious
     - The loop-gain bench loads two copies of the stage, one with each front end, and every margin it prints is judged. Cc went to 0.79 pF and Rz to 120 squares, and after the crossings run to 0.88 pF and 125 squares (Design failures).
     - pm_diff, pm_cm1, pm_cm2 rows
   * - C2
     - pm_diff kept less than the 58 degrees that the plan holds on the schematic for the wiring, and at ff, 1.14 V, 0 C it was 55.5 degrees.
     - serious
     - Cc and Rz retuned (above); the crossing ff, 1.14 V, 0 C was added to the crossings run.
     - pm_diff row; crossings run
   * - C3
     - CK2 to P2 is 1.04 ns at ss_hot, against the 0.7 ns of the settling budget.
     - serious
     - Kept: the settling row counts from the 50% point of the CK2 edge at the pin, so the 1.04 ns is inside every measured settling time, and the row is met with it.
     - settling row
   * - C4
     - The pending list held a row that the runs met, so signoff could not end open.
     - minor
     - The pending list was rewritten from the runs.
     - signoff run
   * - C5
     - Several device comments gave finger counts and currents that the devices did not have.
     - minor
     - The comments were corrected.
     - the cells
   * - C6
     - A stage whose outputs never step would pass the cmstep bench, whose only figure is the output common mode.
     - minor
     - The cmstep bench stops with an error when the differential step is more than 25 mV from 0.5 V.
     - cm_mismatch row

Checked and found to close: headroom of every device in the new loops at ss_cold, at ss, 1.26 V and at ff_hot; no false equilibrium or latch in the cross-coupled loads, including start-up from a dead supply and with EN low; both common-mode loops stable in both phases with the lag capacitor; the phasegen interlock at the 0.2 ns gap and with CK2 overlapping CK1; the dummies' load on the loop nodes.

Review of the landed stage and of the next steps
------------------------------------------------

The landed stage was read by one reviewer (L1 to L5), our own runs of it under other ADC switches and commands added H3 and H4, and the plan for the next steps was reviewed by a second reviewer (P1 to P5, p1 to p5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ota's 1.4 mA runs up Metal2 straps fed from one end, about 2 mV below the VDD that the replica in bias sees, which is about 2.6 mV of output common mode. Extraction is capacitance only, so no bench shows it.
     - minor
     - Not done yet. The bias is drawn inside the ota with the replica on the centroid of M11 and M13 and on their strap, and the straps are fed from both ends, in the step that draws scnet.
     - signoff/pending (scnet and the bias drawing)
   * - L2
     - The common-mode loops were judged at zero output only.
     - minor
     - The loop-gain bench also breaks both common-mode loops at plus and minus full-scale output in phase 2, and in phase 1 with the input at plus and minus full scale (the outputs are reset there).
     - pm_cm1 and pm_cm2 rows
   * - L3
     - The output common mode was measured against the VOCM pin, which moves behind its 100 ohm with each kick.
     - minor
     - The settling, frontend, cmstep and offset benches measure it against the VOCM source.
     - output_cm, output_cm_gate376, output_cm_gate94, cm_mismatch and offset_cm rows
   * - L4
     - The logic bench ran the RTL only, and the SDC gave a 1 ns gap and constrained no output, so the slack rows timed only the hold flip-flops.
     - minor
     - The logic bench and the reset test also run the routed netlist with the flow's slow and fast SDF. The SDC states 0.2 ns gaps at the 25 ns period and bounds the delays from the clock pins to every phase line.
     - logic_bench, logic_reset, flow_setup and flow_hold rows
   * - L5
     - Three records disagreed with the cells (Rz in m4, the lag capacitor, the pending row's claim about the gate).
     - minor
     - Corrected.
     - this table, Design failures, the pending list
   * - H3
     - The transmission gate's dip scales with the gate, and the 94 ohm gate of the first review's H2 is eight times the gate that a 10-bit ADC needs on 1 pF.
     - serious
     - The datasheet's front ends are the bootstrapped switch and a gate of 24 and 34.5 um (709 ohm at ss_cold). The outputs got 0.45 pF a side in scnet and the replica leg one more finger (Design failures, the datasheet's transmission gate). The 94 ohm gate is a listed miss out of reach, and the 376 ohm gate an aim.
     - output_cm, output_cm_gate376 and output_cm_gate94 rows, the gate sweep of the datasheet
   * - H4
     - make settle stopped with make's error before its plot whenever a row was missed.
     - minor
     - It writes its plot and figures first and ends with the row verdicts, failing only when the bench cannot run.
     - make settle
   * - P1
     - One drawn ota switched between two biases cannot reach 40 MS/s.
     - serious
     - The 40 MS/s version gets its own sizes and its own configurations. Not built yet.
     - signoff/pending (umaveld40 and ota40)
   * - P2
     - Class-AB drive from the opposite stage-1 output cancels the second stage.
     - serious
     - The class-AB drive takes M12d from its own side's stage-1 output, and its level shift is refreshed by switches in phase 1, so that no high-pass corner sits in the differential path (the review of the class-AB second stage below).
     - pm_diff row, and the planted fault with the level shift on the other side
   * - P3
     - The output common-mode budget did not describe the row.
     - serious
     - The budget lists signed excursions from the VOCM source, and the settling bench prints each part (cm_phase1, cm_edge, cm_bump, cm_settled) for each front end.
     - settling bench
   * - P4
     - The output common mode under mismatch ran at its best corner with one front end.
     - serious
     - The cmstep bench loads both front ends, and cm_mismatch runs at tt and ff_cold.
     - cm_mismatch row
   * - P5
     - A function row at 1% of full scale cannot see an asymmetry of a drawn scnet.
     - serious
     - A row on the nominal offset at every corner comes with the drawn scnet. Not built yet.
     - signoff/pending (scnet)
   * - p1
     - CK2 to P2 cannot fall to 0.5 ns.
     - minor
     - 0.8 ns in the 40 MS/s budget. The SDC bounds CK2 to P2 at 1.2 ns at the flow's slow corner.
     - flow_setup row
   * - p2
     - A second configuration that repeats every bench takes CI to 45 to 55 minutes.
     - minor
     - Shorter warm-ups and held phases in the transient benches (the CI time page gives each bench's time).
     - the CI run's time
   * - p3
     - The power and noise budgets predated the folded stage.
     - minor
     - The plan gives the measured figures.
     - power and noise rows
   * - p4
     - The 40 MS/s lock left out the reset test without saying why.
     - minor
     - The locked file says that both versions run one phasegen netlist.
     - the 40 MS/s configuration
   * - p5
     - With the replica inside the ota the replica-width fault must rebuild the layout.
     - minor
     - With the bias drawn. Not built yet.
     - signoff/pending (scnet and the bias drawing)

Review of the class-AB second stage
-----------------------------------

Our runs of the landed stage at ff_hot added H5 and H6, and a logic run of the shipped phasegen RTL added H7. The plan's answer, class-AB drive of the second stage with its level shift refreshed in phase 1, had a review of its own (C1 to C3 serious, c1 to c3 minor). The figures below are from single-bench runs on the extracted ota named in Design failures (class-AB second stage); the CI run's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H5
     - At ff_hot, where no row ran it, 6 of the 30 cmstep samples exceeded 25 mV (27.5 mV worst, sample 15, the bootstrapped copy): the settled level plus the slewing bump of +18.6 to +19.5 mV.
     - serious
     - cm_mismatch runs at tt, ff_cold and ff_hot. The class-AB drive takes the bump to within -2.0 to +3.3 mV of the settled value at every corner, and the static level is centred between the two front ends' kicks.
     - cm_mismatch row at three corners, the settling bench's cm_bump figures
   * - H6
     - The cmstep bench gave the ADC capacitors no start value, and at ff_hot the off gate's leakage left them at 0.86 V, which put 100 mV into the first phase 2.
     - minor
     - Each ADC capacitor starts at minus full scale, the previous sample, by .ic.
     - cm_mismatch row
   * - H7
     - The shipped RTL, simulated with the kit's cell models, held every phase line at x, because the keeper's inv_4 drives as strongly as the line's driver.
     - serious
     - The keeper drives weakly in simulation.
     - logic_reset row
   * - C1
     - The square law cancels only if M12d runs at a lower overdrive than M11, and the built M12 ran at 1.1 to 1.25 times M11's VDSAT.
     - serious
     - M12f, M12d and the cmfb2 replica are 0.35 um long with W/L near five times the old sinks', M12d is 5 of 8 fingers, and the level shift gives a = 0.7 in the settling bench. The headroom bench prints VDSAT(M12d) / VDSAT(M11) beside a sqrt(I12d / I2). In moderate inversion PSP's VDSAT is not the square-law overdrive, and the ratio reads 0.74 at tt against a line of 0.55 while the square laws cancel, so the bump is the judge.
     - settling bench's cm_bump figures, headroom bench
   * - C2
     - Every deck frozen in phase 2 left M12d's gate with no DC level.
     - serious
     - The loop-gain, open-loop, noise, headroom and model decks tie each driven gate to VCMFB2 and print its offset. The planned 1 Gohm left 24 mV at ff_hot, because the gate's tunnelling current is about 21 pA there, so the tie is 10 Mohm, whose corner at 35 kHz lies far below every loop's crossover.
     - drive_offset, drive_offset_dc and drive_offset_noise rows (under 1 mV at every corner)
   * - C3
     - Two versions fit neither 12,000 core-seconds nor 30 minutes at the cost per run of the landed stage.
     - serious
     - The run cost of the benches was cut without cutting what they cover (the CI time page).
     - the CI time page and the CI run's time
   * - c1
     - The edge kicks leave less than the planned margin once the bump is cured.
     - minor
     - With the bump gone, the sink fingers (8.75 um against the replica's 10 um) centre the static level between the bootstrapped switch's positive kick and the gate's dip. The stage is judged in every mismatch sample at three corners with both front ends.
     - output_cm and cm_mismatch rows
   * - c2
     - Charge left by the refresh switch on M12d's gate lasts all of phase 2.
     - minor
     - The switch opens with the O1 reset on P1 and has a half-size dummy on P1B on the gate's side. The settling bench prints the gates' common mode against VCMFB2 1 ns into each phase 2 (drv_start).
     - settling bench's drv_start figures, output_cm row
   * - c3
     - The refresh switch's resistance and charge pull against each other near the transmission-gate dead zone at ss_cold.
     - minor
     - VCMFB2 sits at 0.29 to 0.42 V, below the PMOS threshold, so the switch is an NMOS of 2/0.13 um alone, 2.2 kohm at 0.42 V at ss_cold in the switch sweep. Its pole with the gate's 0.46 pF is near 160 MHz, about three times the stage-2 loop's crossover in phase 1.
     - switch sweep, pm_cm2 row in phase 1

The stage-1 common-mode loop in phase 2
---------------------------------------

In phase 2 the stage-1 common-mode loop also reaches the stage-1 outputs through the outputs, Cf, the summing nodes and the tail. It is an ordinary negative loop, with its DC loop gain positive in the bench's sign (+56.5 dB at 1 Hz at ss_cold), and the loop-gain bench reads its margin at its crossover as it does for every other loop.
