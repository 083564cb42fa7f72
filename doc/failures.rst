Design failures
===============

Each note gives what failed during design, its cause and the fix that went in. They are in the order they were met.

Opamp and common-mode loops
---------------------------

Stage-1 gain too low
   An NMOS pair into cascoded PMOS loads gave only 46 to 52 dB in total. The kit's NMOS has an intrinsic gain (gm/gds) of 15 to 21 at L = 0.5 to 1 um, so the pair side of that stage reached about 25 dB instead of 38. Stage 1 is now a folded cascode: the NMOS pair drives PMOS folding sources whose gates stay on VCMFB1, and their cascodes feed O1P and O1N over cascoded NMOS sinks. The open-loop gain is now 70 to 75 dB.

Loads in triode
   With the first cascode bias the loads went into triode, the stage-1 outputs collapsed and the outputs railed. The cascode bias diodes were resized for about 0.25 V across each current source.

Finger counts out of balance
   The tail, sinks and folding sources were 10 uA out of balance, which put the stage-1 common mode 30 mV and the output common mode 40 mV off. The finger counts were corrected.

Static output common mode over corners
   The L = 1 um mirrors sat at different drain voltages, and the output common mode came out up to 100 mV off at ss_cold. A diode-connected cascode now sits in the replica leg, the cmfb2 pair is wider with a gain near 0.8, and M12/M14 got one more finger.

Stage-1 common-mode margin at the fast corners
   The VCMFB1 pole sat near the loop's crossover and gave 36 to 44 degrees at the ff corners. The replica diode now carries 50 uA and the folding sources have smaller gates.

Wide PMOS fingers
   A single 24 um PMOS finger carried half the current density of narrower fingers in the model, which broke the mirror ratios. Every mirror is now built from equal fingers of 10 um or less, with its ratio set by the finger count.

Switch network and phases
-------------------------

Summing-node common mode pushed up
   Input switches of 12 um NMOS and 8 um PMOS left net charge on the floating bottom plates, which lifted the summing nodes' common mode by about 30 mV at ss_hot with an ideal amplifier in a scratch deck. Equal NMOS and PMOS widths halved it.

P1D too early at ff_cold
   The delay cell alone gave 0.20 ns at ff_cold, on the edge of its window. A small buffer before it centres the delay, 0.24 ns at ff_cold to 0.45 ns at ss_hot.

Benches
-------

Operating point of the whole stage
   The held ADC capacitors had no DC path behind their open switches, and the phase generator's interlock is a latch, so the operating point often fell back to a transient one. Each held capacitor now leaks to its output through 1 Gohm (microvolts of droop), and the decks set the phase lines to their phase-1 levels with a nodeset.

DC hold of the open-loop bench
   With 1 Tohm resistors holding the summing nodes, the input pair's gate current of tens of picoamperes moved those nodes by volts and latched the stage. The open-loop bench now holds the DC point through 10 Mohm with 1 F coupling, and the loop-gain bench puts 1 Gohm on the network side of its break.

Final value read on the falling CK2 edge
   The bench's ADC switch kicks the outputs as soon as the falling CK2 edge begins, about 2 mV within 12 ps, more than the 0.5 mV band. The settling measure ends each window 0.5 ns before the falling edge's 50% point, and a test case holds it there.

Loop-gain phase read with the wrong sign
   The current-injection ratio of the loop-gain bench had its sign inverted and gave false phases. It now takes the current into the network side over the current into the opamp side, and every phase is wrapped into plus or minus 180 degrees.

Loop-gain operating point in phase 1
   In the frozen phase-1 states the ADC capacitors of the loop-gain bench floated behind their open switches, and at ss_cold the operating point needed ngspice's transient fallback. Each capacitor now has 1 Gohm to its output, as in the transient benches, and the loop-gain bench uses the same 8 um sampler switch as the others.

Output common mode at the start of phase 2
   The output common mode missed 25 mV at ss_hot, ff_hot and ff_cold (29.8, 31.8 and 26.8 mV). It peaks 0.2 to 0.35 ns after the CK2 edge, as P2 closes the Cf switches. Their NMOS halves (36 um against 24 um of PMOS) drew more charge than the PMOS halves as they turned on, and the summing nodes, which have no DC path in phase 2, moved by up to 100 mV with them. The Cf switch is now 30 um of NMOS beside 36 um of PMOS, the most PMOS-heavy gate that still keeps 300 ohm at 0.62 V and ss_cold. That gave 25.0 mV at ff_hot and 28.0 mV at ss_hot in single-corner runs. A 24 um and 36 um gate reached 21.5 and 25.8 mV but reads 366 ohm at 0.62 V, and a 28 um and 42 um gate made ss_hot worse (27.3 mV). The row stays open.

Folded stage, headroom and common mode under mismatch
-----------------------------------------------------

Folding sources at 1.18 times the tail, stage-1 loop margin
   With the tail at 34 fingers, the sinks at 23 and M3/M4 at 200 uA, four times the cmfb1 replica, the larger VCMFB1 gate and the higher loop gain took pm_cm1 down to 39.8 degrees at tt and 34 at ff_cold. M3, M4 and the replica are now at L = 0.35 um with their widths scaled, which gave 54.8 and 47.3 degrees, and the loop changes below did the rest.

Headroom list that dropped negative margins
   The first headroom deck gathered its margins with ngspice's compose, which read a negative value after a positive one as a subtraction, so the least margin came out 56 mV at ff_hot while M5 had -25 mV. The deck now fills a vector element by element, and a missing device stops the run with an ngspice error.

Stage-1 common mode off by 14 to 31 mV
   A fixed current beside the split pairs halved the stage-1 loop gain for its margin, but the stage-1 common mode then sat 14 mV above VREF1 at tt and 24 mV at ff_cold. A 5 uA finger at L = 1 um changes its current by 50 to 75% per volt of VDS between 0.2 and 0.35 V, and the cmfb1 tails (at VREF1 less a VGS) ran 0.13 to 0.25 V above the opamp's sinks. The O1-side pair currents are now mirrored into VCMFB1 so that the tails cancel at balance, and the fixed current is cascoded from a copy of VNC, so it sits at the sinks' drain voltage. The stage-1 common mode then sat within 0.5 mV of VREF1 at tt and ff_cold.

Stage-2 loop with more gain
   A wide undegenerated cmfb2 pair raised the stage-2 loop's DC gain from 20.8 to 25.9 dB and cut the static common-mode sigma from 5.5 to 4.1 mV at tt (30 samples). Cross-coupled half-size loads then gave about 32 dB, but the DA node pole fell to near the crossover and pm_cm2 dropped to 48 degrees and pm_cm1 to 42 at ff_cold. The loads and their mirror are now at L = 0.35 um, and a 0.5 pF capacitor from the detector node to VOCM makes a lag, so that the loop crosses near 50 MHz and keeps 61 degrees at ff_cold.

Cascode bias that moved with temperature
   M8 at L = 2 um, in strong inversion, put 90 mV more across M3 at ff_hot than at ss_cold, M5 went into triode at ff_hot and the open-loop gain fell to 63 dB there. M8 and its mirrors are back at L = 1 um, with the current of the three bias legs cut from 20 to 5 uA each.

Open-loop gain at the hot corners (aim not met)
   The larger folding and sink currents lower the stage-1 output resistance, and dc_gain fell from 70.2 to 66.5 dB at ff_hot. M15/M16 at L = 1 um and M12/M14 at L = 0.7 um brought it to 68.2 dB at ff_hot and 69.8 dB at ss_hot, above the specification's 60 dB but short of the 70 dB aimed at. M12/M14 at L = 1 um gave only 0.5 dB more and cost pm_cm2 10 degrees, so it was not kept.

Static common mode under mismatch
   The budget is 2 mV sigma. Attempts, each with the headroom bench's static output common mode over fixed-seed samples at tt: the first cut 5.5 mV (30 samples); the wide cmfb2 pair 4.1 mV; with the cross-coupled loads 2.3 mV; with the split stage-1 loop 2.7 mV, because the stage-1 common mode then carried 4.4 mV sigma of its own; with the replica PMOS at four fingers and the larger cmfb1 replica 2.0 mV at tt and 2.3 mV at ss_hot (100 samples). The stage-1 loop's fixed current and replica are the largest shares left, with the cmfb2 loads and the M12 replica diode.

Power at the limit of the design figure
   The changes above brought the power to 1.80 mW at tt. I2 went from 350 to 325 uA nominal (the replica leg at 13 fingers), and Cc from 0.73 to 0.70 pF with Rz at 78 squares to keep pm_diff at 59.5 degrees at ff_cold and the crossover at 82 MHz at ss_hot. The power is now 1.73 mW.

Output common mode while the second stage slews
   With every folding cascode kept above 29 uA through the step (ss_cold, the cmstep deck), the output common mode now rises 12 mV at tt and 17 to 19 mV at ff_hot 1 to 3 ns into amplification, where the first cut stayed within 2 mV at ff_hot. The class-A second stage draws more on the sum of M11 and M13 while it slews (about 40 uA a side by a square-law estimate), and in the first cut the stage-1 common mode rose 12 to 16 mV at the same time and held it back. A faster stage-2 loop (98 MHz) did not reduce it. The output_cm row now reads 29.1 mV at ff_cold and 31.0 mV at ff_hot, against 18.8 at ss_hot and 20.0 at ss_cold.

Input noise (stretch row)
   The noise estimate rose from 12.9 to 17.3 nV/rtHz at 1 MHz at tt (21.4 at ss_hot). The folding sources now carry 200 uA at L = 0.35 um, so their transconductance is 1.4 times the input pair's, and the sinks carry 115 uA. M3/M4 back at L = 0.5 um gave 15.0 nV/rtHz but pm_cm1 fell to 43 degrees at ff_cold, so it was not kept.
