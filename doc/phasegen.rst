Phase generator
===============

phasegen makes the stage's three phases, P1, P1D and P2, each with its complement, from the two clocks and EN. It is written in SystemVerilog (rtl/phasegen.sv and rtl/phasegen_keeper.sv) and goes through the kit's stock OpenROAD flow (`make flow`, which runs tools/flow.sh). The transistor benches simulate the routed netlist that the flow leaves, which tools/flow_netlist.py writes out as the SPICE subcircuit build/flow/phasegen.sp, and which signoff/umaveld.toml gives as phasegen's schematic.

Ports
-----

======= ========= ==========================================================
Port    Direction Function
======= ========= ==========================================================
CK1     in        phase 1 clock, high in phase 1
CK2     in        phase 2 clock, high in phase 2
EN      in        enable. Low resets the stage into phase 1 and clears the hold
P1      out       phase 1 (summing nodes to VICM, output and O1 resets)
P1B     out       complement of P1
P1D     out       P1 through the delay cell (input switches)
P1DB    out       complement of P1D
P2      out       phase 2 (Cf to the outputs, Cs plates together)
P2B     out       complement of P2
VDD     supply    in the netlist only, after the ports
VSS     supply    in the netlist only, last
======= ========= ==========================================================

Logic
-----

P1 is CK1 or not ready, and it waits for the driven P2 line to fall. P1D is the driven P1 line through the kit's delay cell (sg13g2_dlygate4sd1_1). P2 is CK2 and ready, and it waits for the driven P1D line to fall. The interlock works both ways, so neither a narrow or overlapping clock nor EN falling in phase 2 can close P2 while P1 or P1D is still high.

Each phase reaches its line through an inverter chain, and its complement through one more inverter whose first stage is sized so that both paths take the same time. A keeper (two cross-coupled inv_4) sits across each line and its complement and pulls the two edges closer. On silicon the line's inv_16 overrides the inv_4. The kit's Verilog models drive every output strongly, so in simulation (anywhere SYNTHESIS is not defined) the keeper's two inverters reach the lines through weak assigns. Synthesis sees the two kept inv_4 alone. The switches cancel their charge between the NMOS and PMOS halves, so the complement must switch with its phase. Every gate on these paths is a kit cell instance in the RTL, and the flow keeps each one as it is.

Start-up hold
-------------

ready is EN and a full hold register. The register has four stages, clocked by CK1 (through its own buffer), shifting in ones and cleared asynchronously by EN low. Until it is full, P2 stays low and P1 stays high, so the stage stays in its reset phase. Whatever state the register powers up in, four CK1 clocks with EN high fill it.

For example, with EN rising in phase 1 of one period, the next four CK1 rising edges fill the register, and the first P2 follows the fourth, 150 to 200 ns after EN at 20 MS/s.

The function, settling, offset, common-mode step and model benches start the register full with an .ic on its latch nodes, as in a stage that has been running. The .ic holds the nodes through the operating point and lets them go when the transient starts. The startup bench runs the flush from power-up, with EN high through the supply ramp and with EN rising after it.

Flow
----

tools/flow.sh runs the flow on phasegen with flow/config.mk and flow/phasegen.sdc, then times the routed block from its extracted parasitics at the slow and fast corners (flow/timing.tcl, one corner loaded at a time), writes an SDF for each, and writes the SPICE subcircuit. Its output is under build/flow, and it takes about 50 s on one core.

==================================== ============================================================
Setting                              Why
==================================== ============================================================
CORNERS = slow fast                  repair and time at both corners of the kit's Liberty
HOLD_SLACK_MARGIN = 0.1              hold margin at the fast corner
DONT_BUFFER_PORTS = 1                no buffer between the line drivers and the switches
PRE_FLOORPLAN_TCL = flow/keep.tcl    connects the supplies, then marks every cell but the hold
                                     register's flip-flops dont_touch, with every net on them
CTS_ARGS with -clk_nets hold_clock   the clock tree is built on the register's clock alone
CTS_CLUSTER_SIZE = 8                 Liberty's fanout limit of 8
CTS_BUF_DISTANCE = 100               the root's buffer distance
MAKE_TRACKS, FASTROUTE_TCL           tracks on the cells' grid (0.48 by 0.42 um), layer
                                     adjustment 0.3
FILL_CELLS = fill_1 fill_2           fillers only, no decap cells
CORE_UTILIZATION = 15                a 66 um core, which the stock power grid's straps need
NUM_CORES = 1                        one thread, as every run on the shared machine
==================================== ============================================================

The SDC puts CK1 and CK2 at 25 ns (40 MS/s, the shorter period of the two versions) with the 0.2 ns gaps in both directions, loads the phase lines with the switches' gates (0.25 pF on P1, P1B, P1D and P1DB, 0.7 pF on P2 and P2B, estimated from their areas), and derates every delay by 5% (early 0.95, late 1.05). The clocks stop at the phase requests, so the paths from the CK1 and CK2 pins to the phase lines are timed as data, with these bounds:

=============================== =========== ==================================================
Path                            Bound       Reason
=============================== =========== ==================================================
CK1 to P1, P1B                  max 1.2 ns  the 0.8 ns CK2-to-P2 line of the 40 MS/s budget,
                                            scaled to the slow Liberty corner
CK2 to P2, P2B                  max 1.2 ns  the same
CK1 to P2, P2B                  max 2.5 ns  P2 waits for P1D: the gap, the 0.8 ns line and the
                                            budget's 0.7 ns margin, scaled
CK1 to P1D, P1DB                max 1.7 ns  the P2 bound less P2's own chain behind P1D
CK1 to P1D, P1DB                min 0.3 ns  P1D moves only once P1 has settled (bottom-plate
                                            sampling)
hold register to every line     max 12.3 ns ready settles before CK1 falls
=============================== =========== ==================================================

The kit's slow Liberty corner (1.08 V, 125 C) is outside the stage's corners and runs the phase chain about 1.5 times slower than ss_hot does in the transistor benches (1.93 ns from CK1 falling to P2 closing, against 1.29 ns), so the analog budget is scaled by 1.5 there. The transistor benches remain the judge of the budget itself. P2 misses its 0.8 ns line at ss_hot (1.09 ns), and the 0.7 ns margin of the 40 MS/s budget covers it. The fast corner's P1 settles within 0.29 ns of CK1, which sets the minimum on P1D.

Three exceptions keep the timing on the real paths. Paths through a keeper are false, because a keeper only follows its line. Its arcs stay enabled, because OpenSTA gives the line drivers no delay without them. The interlock loop (P1, P1D, P2 and back to P1) is cut at p1_gate's B input, so that OpenSTA never cuts it at the P1D wait of P2. P2 falling to P1 rising is then untimed, and the logic bench checks that order. EN is asynchronous to both clocks and stays a false path, which leaves its paths through ready_gate and the register's clear against CK1 untimed. The logic bench drives EN inside phase 2 instead.

These constraints leave the routed block as it was. Its netlist, SPEF and SDF, and so build/flow/phasegen.sp, are the same as with the former SDC at 50 ns, which timed the hold register alone.

The netlist holds every placed cell that has devices (the fillers have none), with each routed net's wiring capacitance from the flow's SPEF lumped to VSS, 63 fF over 33 nets in the current layout. Wire resistance is left out. The estimated loads of the phase lines to the switches (20 fF on each P1 line, 30 fF on each P2 line) are wiring outside the block and sit beside the phasegen instance in cells/umaveld.sp.

Logic bench and reset test
--------------------------

`make logic` (signoff's command bench logic, tools/logic_bench.py) runs the RTL and the flow's routed netlist (6_final.v) in Icarus 13 with the kit's Verilog cell models and the flow's SDF, once with the slow corner's late delays and once with the fast corner's early ones. The logic bench runs once for each design and corner and the reset test twice, so there are twelve runs, and the figures are summed over all of them. A run that cannot be built, annotated or read stops the bench with an error.

The RTL runs compile rtl/phasegen.sv and rtl/phasegen_keeper.sv as they ship, with nothing in place of any module. Only phasegen's own kit cell instances are annotated, and the keepers' inverters keep their models' zero delays.

The routed netlist does not pass as the flow writes it. It holds each keeper as two flat kit inverters, which the kit's models drive as strongly as the line's driver, so every phase line would stay at x. The bench gives each keeper inverter a weak model of its own (benches/logic/keeper_model.sv) with no delay, because Icarus drives an output with a path delay at full strength. The netlist runs therefore stand in for the routed block's connections and its cell and wire delays, with weak keepers as in the RTL's simulation view. Every other cell is annotated, with the hold register and its clock tree, and so is every wire except the six phase lines. Each phase line is driven by its inverter and by a keeper, and Icarus cannot annotate a wire with two drivers. Those wires take at most 0.077 ns at the slow corner. Icarus runs no timing checks, so the register's setup and hold are judged by the flow alone.

The logic bench (benches/logic/logic_bench.sv) drives the clocks with 0.2 ns gaps, then CK2 rising 0.1 ns after CK1 falls, then CK2 overlapping CK1 by 1 ns at both ends, and EN falling inside phase 2 with both. EN rises once in phase 1 and once in phase 2, and each time the bench expects P2 low until four CK1 clocks have passed. It counts every time P2 is high while P1 or P1D is high (and the same for the complements), every phase level that is wrong in the middle of a phase, every P2 before the hold is full, and every output of the real-number model that is off twice the input by more than 3 mV at the end of phase 2. It fails if the least P1D-to-P2 gap is under 0.05 ns, which means that the delays never reached the cells. The reset test (benches/logic/reset_test.sv) counts unknown output bits, sampled at least 1 ns from any clock edge, once EN low has reset the block and once four clocks have flushed it with EN high from power-up.

Results
-------

Flow, from `make flow` and `signoff sim signoff/umaveld.toml flow --corner tt`. The routed block has no DRC or antenna violation (flow.route_violations = 0), and the slack of each corner is:

======================= ========== ==========
Figure                  slow       fast
======================= ========== ==========
Setup slack             0.386 ns   0.883 ns
Hold slack              0.281 ns   0.119 ns
======================= ========== ==========

The worst setup path at the slow corner is CK1 to P1DB (1.314 ns against 1.7 ns), then CK1 to P1D, and CK2 to P2 (0.687 ns against 1.2 ns). CK1 falling to P2 closing takes 1.926 ns against 2.5 ns. At the fast corner it is CK2 to P2B. The worst hold path is the hold register's at both corners, and the P1D minimum follows at the fast corner with 0.133 ns.

Logic, from `signoff sim signoff/umaveld.toml logic --corner tt` on commit f7398da:

=============================== ========== ========== ========== ==========
Figure                          RTL, slow  RTL, fast  routed,    routed,
                                                      slow       fast
=============================== ========== ========== ========== ==========
Failed checks                   0          0          0          0
Least P1D-to-P2 gap             0.640 ns   0.190 ns   0.643 ns   0.193 ns
Worst model error at phase end  0.798 mV   0.798 mV   0.798 mV   0.798 mV
Unknown bits after EN low       0          0          0          0
Unknown bits from power-up      0          0          0          0
=============================== ========== ========== ========== ==========

The transistor benches with the flow's netlist, at tt (`signoff sim signoff/umaveld.toml BENCH --corner tt`), against the hand-made standard-cell netlist that it replaced:

=============================== ============== ==============
Figure                          flow netlist   hand netlist
=============================== ============== ==============
function error                  0.227 %        0.227 %
P1D falling to P2 rising        0.290 ns       0.29 ns
CK2 rising to P2 closing        0.733 ns       0.71 ns
power                           1.76 mW        1.76 mW
settling, transmission gate     11.44 ns       11.4 ns
settling, bootstrapped          7.91 ns        7.9 ns
output_cm, bootstrapped         16.7 mV        17.3 mV
output_cm, transmission gate    53.5 mV        54.6 mV
startup error                   0.226 %        0.226 %
=============================== ============== ==============

P2 closes 23 ps later after CK2 than with the hand netlist, from the routed wiring on the phase chain. The planted fault tests/faults/p2_interlock.patch (P2 waits for P1 only) was applied to a copy of the sources, whose own flow (`bash tools/flow.sh`) and logic bench (`python3 tools/logic_bench.py`) were then run. The bench counted 112 failed checks, 35 at the slow corner and 21 at the fast one on each of the RTL and the routed netlist.
