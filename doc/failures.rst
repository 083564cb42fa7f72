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
