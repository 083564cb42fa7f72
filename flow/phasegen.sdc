# phasegen at 20 MS/s
current_design phasegen

# CK1 high in phase 1, CK2 in phase 2
create_clock -name CK1 -period 50 -waveform {0 24.8} [get_ports CK1]
create_clock -name CK2 -period 50 -waveform {25 49} [get_ports CK2]

# The clocks end at the phase requests, so that timing takes the phase paths as data and not
# as clock network
set_sense -type clock -stop_propagation [get_pins {p1_request/Y p2_request/Y}]

# EN is asynchronous to both clocks
set_false_path -from [get_ports EN]

# Clock source of the bench, 100 ps edges through 50 ohm
set_input_transition 0.1 [all_inputs]

# Gates of the switches on each phase line, estimated from their areas
set_load 0.25 [get_ports {P1 P1B P1D P1DB}]
set_load 0.7 [get_ports {P2 P2B}]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
