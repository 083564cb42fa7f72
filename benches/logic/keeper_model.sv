// Weak keeper inverter for the routed netlist's logic runs
`timescale 1ns/1ps

module phasegen_keeper_inverter (
    output wire Y,
    input wire A
);
    // The flow's netlist holds each keeper as two kit inverters, whose models drive as strongly as
    // the line's own driver and hold every phase line at x. This one drives weakly, and it has no
    // specify path because Icarus gives an output with a path delay full strength.
    not (weak0, weak1) (Y, A);
endmodule
