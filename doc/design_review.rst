Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the specification. Each finding below was folded into the plan. This table keeps the failing case, how serious it was, what was done about it, and the row or run that now covers it. A second reading of the plan added the cases S1 to S3 at the end.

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
     - function bench prints the P1D-to-P2 gap; the logic bench that drives overlapping clocks comes with the phasegen RTL
   * - R8
     - Cc of 0.4 pF leaves the opamp's sampled noise at 235 to 280 uV and the SNR short of the 62 dB stretch row.
     - serious
     - Cc of 0.6 to 0.8 pF, and the model takes its noise from .noise.
     - noise stretch row, model_sndr stretch row with the model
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
     - Rz of 1.2 to 1.4 over gm11, 40 to 60 squares. The built Rz is 60 squares, about 1.5 over gm11, which gave 62 degrees at tt.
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
     - The start-up hold of the phasegen RTL is a four-stage shift register that shifts in ones and is cleared by EN low, so any state flushes in four clocks, and its reset test also runs with EN high from time zero. The present phasegen has no hold and no state beyond its interlock, and the startup row already runs EN high through the supply ramp.
     - the phasegen RTL item of the pending list, startup row

Changes since the review
------------------------

Stage 1 became a folded cascode, because the NMOS pair into cascoded PMOS loads could not reach the gain budget in this kit (see Design failures). The folding sources keep their gates on VCMFB1, so the split-pair loop and its replica work as planned, but the first stage now draws current twice and the PMOS folding sources set most of the noise. The change has been simulated in every state of the loop-gain bench and at every corner, and has not had a review of its own yet. It is listed on the pending list until it has.

In phase 2 the stage-1 common-mode loop has a second, positive path from the outputs through Cf, the summing nodes and the tail back to the stage-1 outputs. Its loop gain is negative at DC, so the open loop has one unstable pole and a stable closed loop needs one counter-clockwise encirclement of -1. The loop-gain bench reads this loop's margin at its crossover, which assumes that encirclement. What shows the stage stable in that phase is the transient benches (function, startup, settling), which settle cleanly at all five corners.
