// Cross-coupled inverters across a phase line and its complement. Both ports are inout because
// the pair senses and drives each line, beside the line's own driver.

`default_nettype none

(* keep_hierarchy *)
module phasegen_keeper (
    inout wire line,
    inout wire line_b
);
`ifdef SYNTHESIS
    (* keep *) sg13g2_inv_4 to_line_b (.Y(line_b), .A(line));
    (* keep *) sg13g2_inv_4 to_line (.Y(line), .A(line_b));
`else
    // In simulation the pair drives its lines weakly, as the inv_4 does on silicon against the
    // line's inv_16. The kit's models drive every output strongly, and a tie between the keeper
    // and the driver would hold both lines at x from power-up on.
    wire keep_line_b, keep_line;

    sg13g2_inv_4 to_line_b (.Y(keep_line_b), .A(line));
    sg13g2_inv_4 to_line (.Y(keep_line), .A(line_b));
    assign (weak0, weak1) line_b = keep_line_b;
    assign (weak0, weak1) line = keep_line;
`endif
endmodule

`default_nettype wire
