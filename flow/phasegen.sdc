# phasegen at 40 MS/s, the shorter period of the two versions
current_design phasegen

# CK1 high in phase 1, CK2 in phase 2, 0.2 ns gaps at the 50% points
create_clock -name CK1 -period 25 -waveform {0 12.3} [get_ports CK1]
create_clock -name CK2 -period 25 -waveform {12.5 24.8} [get_ports CK2]

# The clocks end at the phase requests, so that timing takes the phase paths as data and not
# as clock network
set_sense -type clock -stop_propagation [get_pins {p1_request/Y p2_request/Y}]

# EN is asynchronous to both clocks. This leaves its paths through ready_gate to the phase lines
# untimed, and the hold register's clear against CK1, so the logic bench drives EN inside phase 2.
set_false_path -from [get_ports EN]

# Clock source of the bench, 100 ps edges through 50 ohm
set_input_transition 0.1 [all_inputs]

# Gates of the switches on each phase line, estimated from their areas
set_load 0.25 [get_ports {P1 P1B P1D P1DB}]
set_load 0.7 [get_ports {P2 P2B}]

# Loops of the phase chain
# OpenSTA must break the interlock loop somewhere, and it picks the place by itself. We cut it at
# the P1 gate's P2 input, so that the P1D wait of P2 is always timed. P2 falling to P1 rising is
# then left untimed, and the logic bench checks that order.
set_disable_timing -from B -to Y [get_cells p1_gate]

# A keeper only follows its line, so paths through it are false. Its arcs must stay enabled,
# because without them OpenSTA gives the line drivers no delay at all.
set_false_path -through [get_pins {p1_keeper/to_line/Y p1_keeper/to_line_b/Y
    p1d_keeper/to_line/Y p1d_keeper/to_line_b/Y p2_keeper/to_line/Y p2_keeper/to_line_b/Y}]

# Phase lines
# The kit's slow Liberty corner (1.08 V, 125 C) lies outside the stage's corners and runs the
# phase chain about 1.5 times slower than ss_hot: CK1 falling to P2 closing takes 1.93 ns here
# against 1.29 ns in the transistor benches. The 40 MS/s budget of 0.8 ns from CK2 to P2 at
# ss_hot is therefore 1.2 ns here, for each request chain.
set_max_delay 1.2 -from [get_ports CK1] -to [get_ports {P1 P1B}]
set_max_delay 1.2 -from [get_ports CK2] -to [get_ports {P2 P2B}]

# P2 also waits for P1D, which already takes P2 past 0.8 ns at ss_hot. The bound is the gap, the
# 0.8 ns and the budget's 0.7 ns of margin, 1.7 ns after CK1 falls, scaled by 1.5. P1D gets
# 0.8 ns less, for P2's own chain behind it (0.72 ns here).
set_max_delay 2.5 -from [get_ports CK1] -to [get_ports {P2 P2B}]
set_max_delay 1.7 -from [get_ports CK1] -to [get_ports {P1D P1DB}]

# P1D must move only after P1 has settled, so that the input switches open after the summing
# nodes' switches. At the fast corner P1 settles within 0.29 ns of CK1.
set_min_delay 0.3 -from [get_ports CK1] -to [get_ports {P1D P1DB}]

# The hold register changes ready on CK1 rising, and the phase requests need it settled before
# CK1 falls
set_max_delay 12.3 -from [get_clocks CK1] -to [get_ports {P1 P1B P1D P1DB P2 P2B}]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
