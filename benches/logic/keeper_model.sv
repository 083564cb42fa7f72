// Logic model of phasegen_keeper for the benches: the pair drives each line weakly, as it does on
// silicon against the line's own driver. Two kit inverters would drive as strongly as the driver,
// and Verilog then holds the lines at x from power-up on.
`timescale 1ns/1ps

module phasegen_keeper (
    inout wire line,
    inout wire line_b
);
    assign (weak0, weak1) line_b = ~line;
    assign (weak0, weak1) line = ~line_b;
endmodule

// One inverter of the pair, as the flow's flat netlist holds it. It has no specify path, because
// Icarus drives an output that has one at full strength.
module phasegen_keeper_inverter (
    output wire Y,
    input wire A
);
    not (weak0, weak1) (Y, A);
endmodule
