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

Drawn ota
---------

Wire capacitors in the schematic
   The first LVS run of the drawn ota failed because the opamp still held its estimated wire loads (Cw1p, Cw1n, Cwop, Cwon), which are ideal capacitors that no layout can draw. They were removed from the opamp, and the extracted netlist now carries the real wiring.

Bench without its bias
   The open-loop bench gave 'unknown subckt ... bias' in the ota's own configuration, which lists only the ota, because the bench took the bias cell from the whole stage's cell list. The bench now includes cells/bias.sp itself.

Stubs crossing in a channel
   The layout script's own short check found Metal2 stubs of one net running into another's in the channel above the PMOS source row (FP against VPC, ND against the cmfb1 VPC) and above the output row (OUTP against SC2). Drains and gates come up from the row below and sources come down from the row above, and they met where a source track lay below a drain or gate track. The tracks that the upper row's sources use now sit at the top of each channel.

pSD notch over the PMOS gate bars
   The kit's deck reported pSD.b (51 places) between the pSD patches drawn over neighbouring PMOS gate bars, 0.24 um apart against 0.31 um. Each PMOS row now gets one pSD piece over all its devices and gate bars.

Lone via pads
   M2.d and M3.d (minimum area 0.144 um^2) failed on the 0.29 um pads of the via stacks at the resistor ends. Stacks now put a 0.4 um pad on every metal between their ends.

Stubs crossing after the mirror fix
   Centring the tail row on M0C, so that MTA and MTB are mirrored, put the input pair's TAIL stub over the gate stubs of M20 and M15 and gave M2.b. The TAIL and SA/SB tracks moved to the top of that channel.

Stage-1 output wiring above its estimate
   The first extraction gave 58 fF of wiring on O1P and 56 fF on O1N, against the 15 to 30 fF that the design review expected, because their Metal4 trunks sat beside M11 and M13 at the row ends. Moving the trunks in between the FP and VCMFB1 trunks gave 55 and 52 fF. On the extracted ota at ff_cold the differential margin is 58.7 degrees and the stage-1 loop's 53.1 degrees (`signoff sim` of the loop-gain bench in a scratch configuration that lists the drawn ota in place of its three cells), so no further change was made.

Layout script behind the resized cells
   After the folded stage and both loops were reworked, `make layout` stopped with 'device MT1: not in the netlists', because cmfb2 now has one tail and no degeneration resistor. The floor plan was drawn again. Each row now takes its devices from the cells finger by finger (a device may be split over several PCells, as MT is in two halves of 7), and the script stops if any finger is left undrawn.

Metal3 below its minimum area
   The kit's deck reported M3.d in four places. A net with a single stub in a channel got a track no longer than its via pad, 0.09 um^2 against 0.144. Every track is now at least 0.5 um long.

Metal3 notch at the detector resistors
   M3.b in two places: the lower ends of Rdp and Rdn landed 0.3 um beside the CMD track, and their via stacks made a notch with it. An end less than 1 um from its track now joins it on Metal3.

Margins lost to the stage-1 output wiring
   The first extraction of the redrawn ota gave 89 fF of wiring on O1P and 82 fF on O1N. With the PMOS rows facing up like the NMOS rows, O1P reached four channels through a Metal4 trunk over three rows, with both clock trunks beside it. On the extracted ota at ff_cold the loop-gain bench gave 55.07 degrees of differential margin, 49.8 for the stage-1 loop and 50.5 for the stage-2 loop, against 57.07, 54.5 and 57.4 on the schematic. Taking only the wiring capacitance of O1P and O1N out of the extracted netlist gave back 2.0 degrees. Both PMOS rows are now flipped, with their gates facing down, so that every device on O1P and O1N (M15/M16, the cmfb1 pairs, the reset switches, M5/M6 and M11/M13) meets in the one channel between the pairs row and the PMOS cascodes. That gave 66 and 52 fF and 55.9 degrees.

Clock stubs crossing at the reset switches
   The layout script's own check reported P1 against P1B at the reset switches. The NMOS and PMOS switches sit on the centre line of their rows, facing each other across one channel, and their gates take complementary clocks at the same x, so a stub from below crossed a stub from above whatever the track order. The switches are now in the order MR3, MR5, MR1 and MR2, MR6, MR4, which puts one net at each x, and the tracks are ordered from the stubs: a net reached from below at the x of a net reached from above lies under it.

Via2 width at stubs that meet
   V2.a in three places: a stub from below and a stub from above of one net landed 0.1 to 0.3 um apart on their track, and their two vias overlapped into one odd shape. Such stubs now share one via.

Folding-node probe on the extracted ota
   The settling bench stopped with 'no such vector fp_boot' on the extracted ota. Its netlist is flat, so the folding nodes are xamp_fp and xamp_fn inside the ota, not nodes of a subcircuit xamp. The bench now probes those names.

Long stubs of the small devices
   In a row whose tallest device has 10 or 12 um fingers, the switches, M15 and M11 reached the channel over stubs of up to 10 um. Every device now meets the gate side of its row, and its source columns reach down to the bus instead. O1P and O1N came down to 50 and 48 fF. Empty tracks beside O1P, O1N, SP, SN, FP and FN changed the differential margin by less than 0.1 degree and were left out. The differential margin on the extracted ota was then 55.96 degrees at ff_cold (`signoff sim signoff/umaveld.toml loopgain --corner ff_cold`).

Outputs loaded unequally by the port lines
   The extraction gave 37.9 fF of wiring on OUTP and 29.3 fF on OUTN. The VOCM port line ran beside the OUTP track for 64 um (11 fF), and the VCMFB2G port line ran two tracks above OUTN to the right edge (4.6 fF to OUTN against 1.8 fF to OUTP). A step on the outputs then moves VOCM and VCMFB2G and with them the output common mode. VOCM now leaves the ota in the detector channel, VCMFB2 and VCMFB2G in the channel above the PMOS rows (with P1 and P1B on the other edge), and the tracks beside OUTP and OUTN stay empty. Both outputs now have 27.4 fF, with equal coupling to every other net within 0.1 fF.

Clock trunks beside the detector trunks
   With the bootstrapped front end the settling bench gave 23.9 mV of output common mode at tt on the extracted ota, against 16.3 mV on the schematic. The P1B trunk ran 0.7 um beside the CMD trunk and the P1 trunk beside the VOCM trunk over three rows (4.6 and 4.0 fF), so every clock edge kicked the stage-2 loop's detector. A clock trunk now keeps 3 um from every other trunk, which leaves 0.7 fF on each, and the bench gives 17.0 mV (`signoff sim signoff/umaveld.toml settling --corner tt`).

Layout script behind the class-AB second stage
   With M12 and M14 split into fixed and driven parts, `make layout` stopped with 'device M12: not in the netlists'. The stage-2 row now holds M12f/M14f beside the cmfb2 replica, then M12d/M14d, the refresh switches and their dummies, mirrored about the centre line. Each level-shift capacitor stands in the row beside its own switches, and the row is made as tall as the capacitor. The worst N+ to tie distance in that row is then about the capacitor's side less 0.6 um (15.4 um now), so LU.b allows a capacitor of up to about 20 by 20 um there. O1P and O1N reach the top plates over Metal4 trunks 1 um inward of the plates, and their wiring went from 52 and 50 fF to 60 and 58 fF. DRVP and DRVN float in phase 2, so their ports are labelled on their short tracks above the capacitors instead of on lines to the edge beside the outputs. The first placement put the OUTP trunk 0.08 um beside the DRVP plate. The output trunks now pass at least 1 um outward of the plates, and no other trunk that crosses the stage-2 row may run under them.

Resistor column among the tail tracks
   With the level-shift capacitors at 18 by 18 um, tried as a size check, the script's own check reported O1P against VBN at the left edge. The taller stage-2 row lifted the capacitor row, and with it the lower end of Rz1, which hangs 120 um from the Miller capacitor, into the tail channel where the VBN port line runs. A column now hangs lower, 0.5 um at a time, until neither of its ends meets another net's track, and Rz joins its capacitor over Metal4 from wherever its upper end lands. The 18 um and 13 um capacitors then passed DRC and LVS as well.

Phase-edge kicks at the 0.2 ns clock gap
----------------------------------------

The figures in these notes come from `signoff sim signoff/umaveld.toml settling` at the corner named, or, where a note says so, from a copy of the settling deck run in ngspice over the first held step only (the same deck, cut at 260 ns). Each figure is the worst output common mode against VOCM throughout amplification, first with the bootstrapped ADC front end and then with the transmission-gate front end.

Output common mode with the clock gap at 0.2 ns
   With CK2 rising 0.2 ns after CK1 falls and both ADC front ends on the settling bench, the first cut reached 70.6 and 103.9 mV at tt. P1 falls 36 ps after the CK2 edge, so the output reset, the O1 reset and the summing-node switches open inside amplification. The larger cause was in phasegen: each complementary line came through one more inverter than its phase, so P1B, P1DB and P2B lagged their phases by 50 to 95 ps over the corners, and for that long each NMOS half kicked the outputs without its PMOS half (-65 mV at tt as P1 fell). The fix went into the attempts below.

Kicks, first attempt
   phasegen now drives each complement through an inverter chain sized to take as long as the phase's own, with a cross-coupled inverter pair on the two lines, which leaves 1 to 20 ps between the 50% points. The output reset, the summing-node switches, the O1 reset, the Cf switches and the Cs short got equal NMOS and PMOS widths and half-size dummies on the complementary line beside each half. In the cut deck at tt this gave 31.0 and 76.6 mV. The peak came as P1 fell, and the bottom plates lost 12 mV of common mode when P1D opened, which the outputs took when P2 closed.

Kicks, second attempt
   The input switches got dummies on the bottom-plate side, and the first inverter of the P1B chain was doubled, which brought P1 and P1B within 3 ps at their 50% points. In the cut deck this gave 18.2, 13.0, 16.6, 31.8 and 26.3 mV with the bootstrapped front end at tt, ss_hot, ss_cold, ff_cold and ff_hot, and 69.7, 41.6, 56.8, 79.2 and 71.0 mV with the transmission gate. The output reset still kicked by 17 mV at ff_cold. Its NMOS sheds 2.5 times the channel charge of a PMOS of the same width there, and sheds it early in the edge, while the dummies take it back only at the end of the edge.

Kicks, third attempt
   The output reset is now 16 um of NMOS beside 32 um of PMOS and the Cf switch 30 um beside 44 um, each with its half-size dummies, which took the ff_cold peak from 31.8 to 25.9 mV in the cut deck. The switch sweep found that the first sizes tried (14 and 28 um, 28 and 40 um, and 3 and 3 um for the O1 reset) missed their budgets (549 and 307 ohm at 0.62 V, 10430 ohm at 0.6 V), so the built sizes are the smallest that keep 500, 300 and 10000 ohm. The delay cell's buffer came out, because the slower drivers had put P1D 0.52 ns after P1 at ss_hot. With all five corners the settling bench gave 17.4, 14.8, 16.8, 26.7 and 18.1 mV with the bootstrapped front end and 65.9, 40.6, 55.5, 77.5 and 67.6 mV with the transmission gate (tt, ss_hot, ss_cold, ff_cold, ff_hot). The kicks from the settled value are 14 to 23 mV with the bootstrapped front end, against the 10 mV of the budget, and about 14 mV of that at 5 to 7 ns is the folding-stage bump (F1) of the design review. The row stays open.

Transmission-gate front end
   The kick of the transmission-gate front end is the gate's own, and no switch of the stage can cancel it. Sized for 94 ohm at 0.6 V at ss_cold, the gate is 192 um of NMOS beside 276 um of PMOS a side, and it closes onto the outputs while they carry only about 0.3 pF of their own. With the output reset taken out of the cut deck at tt the gate copy still dropped 47 mV below VOCM 0.05 ns after the edge, against 2 mV for the bootstrapped copy. A gate with equal halves of 232 um still reached 46 mV at tt in the cut deck. The clock gap does not move this kick, because it comes with the CK2 edge: with CK1 falling 0.3, 0.5 and 1.0 ns before CK2, the cut deck at ff_cold gave 76.0, 76.0 and 76.1 mV, and 21.0, 20.9 and 21.2 mV with the bootstrapped front end.

Transmission-gate front end, where its kick comes from
   The kick is not the gate's channel charge but the two sides of the gate closing at different moments. The ADC capacitors come back at the previous sample (0.32 and 0.85 V at the second step) while both outputs sit near 0.59 V after the output reset. On the low side the NMOS half conducts as soon as CK2 passes about 0.77 V, and on the high side the PMOS half needs CK2B to fall by about as much but conducts less, so the low side pulls its output down 20 to 30 ps before the high side pulls its output up, and the common mode dips by 40 mV or more for about 50 ps. We swept the gate in a copy of the settling deck at tt (ngspice on the deck of `signoff sim signoff/umaveld.toml settling --corner tt`, the transmission-gate copy only, first 250 ns). The worst common mode in amplification was -66 mV for 192 um of NMOS beside 276 um of PMOS, -44 mV for 232 and 232 um, -42 mV for 116 and 116 um, -53 mV for 96 and 138 um, -82 mV for 96 and 240 um and -23 mV for 276 and 192 um, and it turned to +45 mV for 240 and 96 um. Driving the gate through 10 ohm in place of 50 ohm gave -41 mV for 116 and 116 um. Only a gate tuned to the bench's own clock edges comes near the limit, which an integrator's gate will not be, and no switch or loop of the stage acts within 50 ps. The bench keeps the gate sized for equal conductance at 0.6 V at ss_cold, and the row stays open with this front end.

The datasheet's transmission gate
   The datasheet's gate is 24 um of NMOS in two fingers beside 34.5 um of PMOS in three, 709 ohm at 0.6 V at ss_cold in the switch sweep. The same widths in fingers of 6 um read 878 ohm, and 28 and 40 um in four fingers 724 ohm, so the gate keeps the 94 ohm gate's finger width. With it, and the common mode taken against the VOCM source, the stage as it stood reached 29.0 mV at tt and 23.6 to 29.7 mV over the corners (ff_cold worst). The gate's dip was -22 to -29 mV from the phase-1 level, and the phase-1 level sat at -6.0 mV at ss_cold to 0 mV at ff_hot. The bootstrapped front end stayed at 12.8 to 19.2 mV. These figures and the attempts below come from a scratch copy of the settling deck with two ordinary periods and one held step into both front ends, run with `signoff sim` on the drawn ota.

Datasheet gate, first attempt: a smaller Rz
   With Rz at 60 and 30 squares in place of 125 (schematic, ff_cold) the gate's dip went from -28.9 to -27.9 and -26.4 mV, since M11 then follows its output through Cc sooner, but the step rang and settled in 11.9 and 12.2 ns against 9.2 ns. Not kept.

Datasheet gate, second attempt: output capacitors
   While the gate closes, P2 and the Cf switches are still open, so the outputs have little capacitance of their own. MIM capacitors of 0.3 and 0.6 pF a side to VSS took the gate's dip at ff_cold from -29.3 to -21.7 and -17.3 mV on the drawn ota, and the bootstrapped front end's kick from +19.5 to +14.6 and +12.3 mV. The slewing bump grew from 14 to 16 and 18 mV above the settled value, because the second stage then slews a larger load, and the bootstrapped step settled in 9.5 and 11.7 ns against 9.3 ns. scnet took 0.3 pF a side first (see below for 0.45 pF). With the larger load the step overshoots by 0.5% (bootstrapped) and 0.9% (gate) near 8 ns at tt and settles in 11.2 and 11.5 ns, against 8.0 and 11.0 ns before. pm_diff is 66.2 degrees at ff_cold. For the 376 ohm gate of the frontend bench at ff_cold, 0.3, 0.45 and 0.6 pF gave 26.8, 23.9 and 21.3 mV, and with 0.45 pF the datasheet gate's worst rose from 21.5 to 22.5 mV at ff_hot, where the slewing bump sets it.

Datasheet gate, third attempt: static level
   The replica leg in bias went from 13 to 14 fingers, so I2 rose from 325 to 350 uA and the static common mode by about 2.5 mV at every corner (phase 1 at -3.6 mV at ss_cold to +3.5 mV at ff_hot). With both changes the worst output common mode was 20.0, 18.5, 17.5, 19.4 and 21.5 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the worst instant at ff_hot is now the slewing bump. A replica leg of 16 fingers cut that bump from 18.0 to 14.5 mV at ff_hot but put the settled level at +9.8 mV, past the 5 mV of the budget.

Output common mode under mismatch with the datasheet's gate
   With 0.3 pF a side the cmstep bench (both front ends, 30 samples) met at ff_cold with 23.9 mV at sample 8 but missed at tt with 25.2 mV at sample 8, whose static common mode sits near -6 mV. With 0.45 pF a side the same samples at tt gave 17.7 to 23.1 mV. The outputs now carry 0.45 pF a side, which trades about 1 mV of the nominal bump at ff_hot for about 2 mV of the gate's dip under mismatch. In the CI run of commit 9c4b23a output_cm read 16.5 to 22.5 mV over the corners (ff_hot worst, where the slewing bump sets it), cm_mismatch 16.8 to 23.1 mV over 60 samples, and the 376 ohm gate 20.6 to 23.9 mV. The plan's lines of 10 mV for the edge kick and for the slewing bump are still not met (up to -19.0 and +19.6 mV).

Slewing bump through VREF1
   We coupled the output common mode into the stage-1 loop's reference with 0.1 pF from each output to VREF1, so that M11 and M13 would draw less while the bump rises. With VREF1's decoupling at 2 and at 0.5 pF the bump of the gate copy at ff_hot read 19.1 and 18.9 mV against 18.5 mV, so the stage-1 loop does not act in time. Not kept.

Slewing bump and class-AB drive (analysis, not built)
   Class-AB drive of M12 from its own side's stage-1 output would cancel the square law behind the bump. Its level-shift capacitor and the resistor from VCMFB2 put a high-pass corner into the differential path of the second stage, where its gain changes by about 1.4 times. Unless the corner sits below about 100 kHz, where the loop gain is above 60 dB, that doublet leaves a slow settling tail of a few tenths of a percent with a time constant of tens of ns, so the resistor needs several Mohm and the stage-2 loop must reach M12 another way. That is a redesign of the second stage and its loop, and it is left to the 40 MS/s version, which needs it for its power.

Differential phase margin after the dummies
   The dummies cost differential phase margin. `signoff sim signoff/umaveld.toml loopgain` gave 56.6 degrees at ff_cold, against 59.2 before the change and the 58 degrees that the architecture keeps on the schematic for the drawn ota's wiring. The output-reset dummies are on in phase 2 and load each output with about 80 fF of gate, and the Cf-switch dummies add junction capacitance on the outputs and bottom plates. Each group costs about 1 degree at ff_cold (runs with the group taken out gave 57.6 and 57.6 degrees), and the O1-reset dummies cost 0.2 degrees. The row (55 degrees) still holds. The margin must come back in the compensation.

Differential margin with the transmission-gate front end
   The design review of the changes found that the loop-gain bench loaded the stage with the bootstrapped front end only, and that with the transmission gate, whose 192 and 276 um halves add their junctions to each output, pm_diff was 50 degrees at ff_cold on the schematic. The loop-gain bench now loads one copy of the stage with each front end and judges every margin. Cc went from 0.70 to 0.79 pF and Rz from 78 to 120 squares, which gave 58.9 degrees at ff_cold and 57.4 at ff, 1.14 V, 0 C on the schematic (`signoff sim signoff/umaveld.toml loopgain --schematic` at each corner).

Differential margin with best-case passives at ss
   The crossings run found 54.0 degrees of pm_diff on the drawn ota with ss transistors, best-case resistors and capacitors, 1.14 V and 0 C (the transmission-gate copy at zero output; 59.7 with the bootstrapped front end). The smaller Cc raises the crossover and the smaller Rz lowers the zero's lead, while the same transistors with worst-case passives gave 62.1 degrees. More Rz alone overdamps ss_hot, where rsil is highest: at 180 squares the crossing gave 59.4 degrees but the bootstrapped step at ss_hot took 17.4 ns against 11.0, with a tail of about 2 ns time constant. We ran the loop-gain deck of that crossing and the settling decks at ss_hot, ss_cold and ff_cold of the drawn ota in scratch copies, with Cc and Rz changed in their netlists. Worse settling of the two front ends at ss_hot, ss_cold and ff_cold, and the crossing's margin, for each pair of Cc and Rz:

   ============  ======  =======  =======  ========
   Cc, Rz        ss_hot  ss_cold  ff_cold  crossing
   ============  ======  =======  =======  ========
   0.79 pF, 120  14.0    15.4     12.3     54.0
   0.88 pF, 120  14.7    13.0     12.7     56.8
   0.88 pF, 125  14.7    n/r      n/r      57.3
   0.88 pF, 130  15.2    13.0     12.4     57.8
   0.95 pF, 120  16.4    13.9     12.5     59.5
   ============  ======  =======  =======  ========

   (ns, ns, ns, degrees; n/r: not run.) Cc is now 24 by 24 um (0.88 pF) and Rz 125 squares (0.96 by 120 um, so that it keeps its drawn column).

Folded stage, headroom and common mode under mismatch
-----------------------------------------------------

Folding sources at 1.18 times the tail, stage-1 loop margin
   With the tail at 34 fingers, the sinks at 23 and M3/M4 at 200 uA, four times the cmfb1 replica, the larger VCMFB1 gate and the higher loop gain took pm_cm1 down to 39.8 degrees at tt and 34 at ff_cold. M3, M4 and the replica are now at L = 0.35 um with their widths scaled, which gave 54.8 and 47.3 degrees, and the loop changes below did the rest.

Headroom list that dropped negative margins
   The first headroom deck gathered its margins with ngspice's compose, which read a negative value after a positive one as a subtraction, so the least margin came out 56 mV at ff_hot while M5 had -25 mV. The deck now fills a vector element by element, and a missing device stops the run with an ngspice error.

Stage-1 common mode off by 14 to 31 mV
   A fixed current beside the split pairs halved the stage-1 loop gain for its margin, but the stage-1 common mode then sat 14 mV above VREF1 at tt and 24 mV at ff_cold. A 5 uA finger at L = 1 um changes its current by 50 to 75% per volt of VDS between 0.2 and 0.35 V, and the cmfb1 tails (at VREF1 less a VGS) ran 0.13 to 0.25 V above the opamp's sinks. The O1-side pair currents are now mirrored into VCMFB1 so that the tails cancel at balance, and the fixed current is cascoded from a copy of VNC, so it sits at the sinks' drain voltage. The stage-1 common mode then sat within 0.5 mV of VREF1 at tt and ff_cold.

Stage-2 loop with more gain
   A wide undegenerated cmfb2 pair raised the stage-2 loop's DC gain from 20.8 to 25.9 dB and cut the static common-mode sigma from 5.5 to 4.1 mV at tt (30 samples). Cross-coupled half-size loads then gave about 32 dB, but the DA node pole fell to near the crossover and pm_cm2 dropped to 48 degrees and pm_cm1 to 42 at ff_cold. The loads and their mirror are now at L = 0.35 um, and a capacitor from the detector node to VOCM makes a lag, so that the loop crosses near 50 MHz and keeps 61 degrees at ff_cold. That capacitor was 0.5 pF at first and is 0.22 pF as built (12 by 12 um), which keeps the loop near 60 MHz at tt.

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

Real-number model and its bench
-------------------------------

Integrated noise read from the wrong plot
   The first small-signal deck read ``noise2.onoise_total``, but the plot numbers run on over the deck's earlier analyses, so ngspice found no such vector and printed an empty figure. The bench stopped, as it must. The deck now reads ``onoise_total`` from the current plot, which after ``noise`` is the integrated one.

Feedback factor at 10 kHz
   The feedback factor read as the loop gain over the open-loop gain at 10 kHz came out 0.59, against 0.413 from 1 to 10 MHz. The opamp's gain inside the loop equals the open-loop copy's there (72.4 dB), so the difference is in the double-injection loop gain below 1 MHz, where the hold resistors and the first pole both act. We did not trace it further. The bench reads the feedback factor between 1 and 10 MHz, where both gains fall with gm1 over Cc.

Step source that took the input capacitance out of the loop
   The first frozen steps came from voltage sources in series with the opamp inputs, sized for 0.5 V at the output. The output moved only 0.437 V, because such a source charges the input pair's gates itself, so the network saw a feedback factor of 0.472 and the loop ran faster than the stage does. The steps are now charge put into the summing nodes over 10 ps, which leaves the loop whole and moves the output by 0.500 and 0.020 V at tt.

Model settling 19 to 25% slow
   A second-order fit over the whole small step gave 1.068 rad/ns and a damping of 0.868, with 1.5% rms error, because the injected charge first couples through Cf and pulls the output the wrong way. In a Python run of the model's equations against the transistor step of the bench (7.88 ns at tt) this put the model at 9.85 ns (25%), and at 9.4 ns (19%) with the slew taken as a limit on the output's rate instead of the integrator's. Both overshot by 0.25 to 0.27%, where the transistors overshoot by 0.09%. The fit now starts where the output first reaches half the step, which gave 1.12 rad/ns and a damping of 0.903 with 0.12% rms error, and 7.41 ns in the model (5.9%). The model keeps the saturating integrator, which is how a Miller opamp slews.

Verilator stopped on a delay it could not prove nonzero
   Verilator 5.046 treated the testbench's ``#(held)`` as a possible zero delay (ZERODLY) and stopped. Every delay in the testbench is nonzero, so the build uses ``--no-sched-zero-delay``.

Model SNDR below the stretch row
   The model gave 58.45 dB at tt against the stretch row's 62 dB. It is set by the stage's sampled noise, 424 uV rms (339 uV from the outputs in phase 2, 255 uV left on the summing nodes in phase 1), and the model only reports it. The plan's 62.5 to 63 dB assumed 170 to 200 uV from the opamp, and the opamp's input noise is above the plan as well (see the input noise note above).

Phase generator RTL and flow
----------------------------

Keepers rejected by synthesis
   The flow's Yosys ends synthesis with `check -assert`, which counts two cell outputs on one net as conflicting drivers, and every keeper drives a phase line beside the line's own inverter. The keepers are now a module of their own (rtl/phasegen_keeper.sv) whose ports are inout, kept as a hierarchy through synthesis, so the check sees one driver on each line.

Power grid wider than the block
   At 30% utilization the core was 46 um wide, and the kit's stock grid stopped with PDN-0185 because its TopMetal1 straps need about 60 um. The core is now set at 15% utilization (66 um).

Supplies skipped on kept cells
   global_connect skips dont_touch instances (ODB-0383), so the kept cells would have had no VDD or VSS. The floorplan hook now connects the supplies before it marks anything dont_touch.

Clock tree through the phase gates
   The clock tree builder follows CK1 through every gate it reaches, so it treated the P1 request gate as a sink to be driven from a clock buffer, walked on through the P1 chain and stopped with ODB-0370 on a kept keeper. A clock sense stop in the SDC does not reach it. The hold register now takes CK1 through a buffer of its own (hold_clock), and the tree is built on that net alone (CTS_ARGS with -clk_nets), so the CK1 path to the phase request carries no clock buffer.

Global placement on eight threads
   With the flow's default of every core, global placement took 21 s and 113 s of CPU for 33 cells, and the whole flow 75 s on eight threads. On one thread (NUM_CORES = 1) it takes 0.4 s and the whole flow about 50 s.

Zero delays from the flow's SDF in Icarus
   OpenSTA writes each delay as (min::max) with no typical value, and Icarus annotates the typical one, so every cell kept its zero delay and the bench ran with no timing at all. The bench now writes its own copy with the late value at the slow corner and the early value at the fast corner, and it fails when the least P1D-to-P2 gap is under 0.05 ns.

Phase lines stuck at x in Icarus
   In the kit's Verilog the keeper inverters drive as strongly as the line drivers, so from power-up the x on each keeper held its line at x for good, and every output stayed unknown (3840 unknown bits over the reset tests). The benches then compiled a weak pair of their own (benches/logic/keeper_model.sv) in place of the keeper module, as it is on silicon against the line's own driver, while the flow built the kit cells of rtl/phasegen_keeper.sv.

Shipped RTL at x with the kit's models
   Because the bench's weak pair stood in for rtl/phasegen_keeper.sv, the RTL as it ships was never simulated. Compiled as it ships, with the kit's models and the flow's SDF, it held every phase line at x from the first sample on, which gave 1920 unknown output bits over the four RTL reset runs and 59 failed checks in each RTL logic run. The RTL runs now compile the shipped files, and rtl/phasegen_keeper.sv drives its lines through weak assigns wherever SYNTHESIS is not defined, while synthesis still sees the two kept inv_4. On commit f7398da both RTL figures read 0. The flow's 6_final.v, its DEF and build/flow/phasegen.sp came out equal byte for byte, so no transistor figure moved.

Wire delays on the keeper lines
   Icarus cannot annotate a wire on a net that a keeper also drives, and after three such errors it gave up on the rest of the SDF without failing. The bench's copy of the SDF now holds the cell delays only, and the bench fails on any SDF error in the simulator's log.

Keeper arcs cut for timing
   Disabling the keepers' timing arcs in the SDC, to keep the timing reports off their loops, made OpenSTA give the line drivers no delay at all in the SDF, and the logic bench's least P1D-to-P2 gap fell from 0.64 to 0.25 ns at the slow corner. The arcs stay, and the SDC now makes the paths through the keepers false instead, which leaves the drivers' delays as they were.

Keeper inverters at x on the routed netlist
   The flow's netlist holds each keeper as two flat kit inverters, which the bench now replaces with a weak inverter of its own. With a specify path on that inverter, so that the SDF could annotate it, every phase line stayed at x, because Icarus drives an output with a path delay at full strength. The weak inverter has no specify path, and its SDF entries are left out.

Wire delays on the routed netlist
   Icarus annotates the SDF's wire delays only when the netlist is built with -ginterconnect, and without it every wire gave an error. With it, the 30 wires of the six phase lines still failed ("Could not insert intermodpath"), because each line has two drivers, its inverter and a keeper. The bench's copy of the SDF leaves out the wires of those lines, which take at most 0.077 ns at the slow corner, and keeps the other 39.

Stage held in reset by the hold register
   With EN high from the start, a hold register that powers up empty keeps the stage in phase 1 for four CK1 clocks, which the function, settling, offset and common-mode step benches would have measured as errors. Those benches now start it full with a nodeset, as in a stage that has been running, and the startup bench runs the flush from power-up.

Kit cells missing from the flow's netlist
   signoff includes a cell's `netlist` file as it is, so the first run stopped with "unknown subckt sg13g2_tiehi". tools/flow_netlist.py now copies the kit cells that the netlist uses from the kit's SPICE into the file.

Hold register part empty in mismatch samples
   The first whole CI run with the flow's phasegen lost 10 of the 60 common-mode step samples (tt and ss_hot): the output never stepped, because the hold register started with a stage at zero and three periods were not enough to fill it. The benches had started the register full with a nodeset on its latch nodes, and with mismatch the operating point settled one latch the other way (tt sample 1 came up with ``hold_1_`` at 0 V). The benches now give those nodes as .ic, which holds them through the operating point. tt sample 1 then stepped to 0.502 V.

The flow's netlist under signoff's netlist key
   With phasegen given by the netlist key, signoff run stopped the settling, function, startup and output_cm rows with "phasegen has no schematic", though `signoff sim` ran those benches. The flow's netlist now leaves out the kit cells, as the hand netlist did, and is phasegen's schematic.

Class-AB second stage
---------------------

The figures in these notes come from a copy of the settling deck run in ngspice on the schematic ota at the corner named, with the settling measure's own parts of the output common mode, unless a note names a ``signoff sim`` run.

Bump, first attempt: the planned sizes
   M12 and M14 were split into five driven fingers (M12d) and three fixed ones (M12f) of 10/0.35 um, with 0.38 pF level-shift capacitors and Cc at 0.88 pF. The slewing bump fell from +15.6 to +19.6 mV to within -2.2 to +3.3 mV of the settled value at every corner with both front ends, so the plan's 10 mV line was met at the first attempt. The square law was sized with a DC sweep of M11 and M12d alone, gates moved by v and 0.8 v, which put the net common-mode current within 12% of M11's own with 10 um fingers at every corner (within 19% with 9 um).

Driven gates' level in the frozen decks
   With 1 Gohm from each driven gate to VCMFB2, as planned, the open-loop bench read the gates 24 mV above VCMFB2 at ff_hot, and the loop-gain bench 3.8 mV at ff_cold. PSP gives M12d a gate tunnelling current of about 21 pA at ff_hot, twenty times the 1 pA that the tie was sized for. The 24 mV moved about 90 uA into M12d, the outputs 13 mV low, and dc_gain read 62.3 dB. The tie is now 10 Mohm, which leaves 0.3 mV at ff_hot. Its corner with the gate's 0.46 pF is at 35 kHz, far below every loop's crossover, and in the stage the gate floats for 25 ns, where 21 pA moves it by about 1 uV.

Replica ratio at L = 0.35 um
   With fingers as wide as the cmfb2 replica's, M12 at 0.6 V carried 9.5 times the replica diode at its own VGS instead of 8, because the drain voltage counts at this length, and the static common mode sat 3 to 7.6 mV low (phase 1 -4.6 to -10.2 mV over the corners). Fingers of 9.25 and 9 um were run at the operating point only (static level -2.6 to -0.8 mV and -0.8 to +1.4 mV over the corners). With 8.5 um fingers the phase-1 level sat at -0.3 to +4.2 mV over the corners and the cmstep bench on the schematic ota read 18.5, 20.6 and 23.6 mV at tt, ff_cold and ff_hot (worst of 30 samples each), set every time by the bootstrapped copy's positive kick on top of a high sample. With 8.75 um fingers the same bench on the extracted ota read 19.5, 19.1 and 18.4 mV, and the settling bench 11.6 to 14.3 mV over the corners, so 8.75 um centres the static level between the bootstrapped switch's positive kick and the transmission gate's dip.

Settling overdamped by the class-AB gm
   With Cc at 0.88 pF the driven sinks nearly doubled the second stage's gm, pm_diff rose to 78 to 80 degrees and the step settled as a single pole with a time constant of 2.5 ns at ss_hot, in 19.0 ns there and 13.4 ns at tt (12.3 and 11.7 ns before). Cc is now 0.70 pF, which gives 13.9 ns at ss_hot and 9.0 ns at tt on the extracted ota, with pm_diff of 70 degrees or more.

Open-loop gain with the shorter sinks
   The sinks went from L = 0.7 to 0.35 um for their lower overdrive at a small gate, so the second stage's output conductance rose and dc_gain fell by about 4 dB, to 64.5 dB at ff_hot on the extracted ota. It is met with 4.5 dB to spare. Longer sinks of the same overdrive would have needed twice the gate and level-shift capacitance.

Shorted Rz with the class-AB gm
   The planted fault that shorts Rz moved pm_diff from 70 to 80 degrees to 53.7 degrees at ss_cold on the extracted ota (54.6 on the schematic), and to 55.8 to 58.1 degrees at the other corners. The class-AB gm moved the right-half-plane zero to about 1.5 GHz, so Rz now brings about 22 degrees where it brought more. The fault is still caught by pm_diff, at one corner and by 1.3 degrees.

The model's fit with the class-AB stage
   The model bench took the model's natural frequency and damping from a second-order fit to a 20 mV frozen step, which gave 1.495 rad/ns and 0.997 at tt. The model then settled in 7.60 ns against the transistors' 8.96 ns, 15.2% apart, which missed the model_settling row (at most 15%). The transistors' large step, and the large frozen step with it, decays with a time constant of about 1 ns after slewing, where the small step decays with about 0.8 ns. The bench now fits the model's own update, at the measured slew rate, to the large frozen step from 20% of it on (1.348 rad/ns, damping 1.015, 0.13% rms), and the model settles in 8.46 ns, 5.6% from the transistors.
