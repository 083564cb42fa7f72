// Cross-coupled inverters across a phase line and its complement. Both ports are inout because
// the pair senses and drives each line, beside the line's own driver.

`default_nettype none

(* keep_hierarchy *)
module phasegen_keeper (
    inout wire line,
    inout wire line_b
);
    (* keep *) sg13g2_inv_4 to_line_b (.Y(line_b), .A(line));
    (* keep *) sg13g2_inv_4 to_line (.Y(line), .A(line_b));
endmodule

`default_nettype wire
