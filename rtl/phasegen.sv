// Phase generator of the Umaveld stage: P1, its delayed copy P1D and P2, each with its complement.
// P1 follows CK1 or not EN and waits for the driven P2 line to fall, P2 follows CK2 and EN and waits
// for the driven P1D line to fall, so the phases never overlap whatever the clocks or EN do.
// After EN rises, or at power-up, a four-stage shift register clocked by CK1 fills with ones, and
// until it is full the stage is held in phase 1 (P1 high, P2 low).
//
// Every gate on a phase path is a kit cell instance that synthesis and the flow must keep as it is,
// because the drive chains set the analog timing and the switch-charge cancellation. The keepers
// across each line and its complement are in phasegen_keeper.sv.

`default_nettype none

module phasegen (
    input  wire CK1,
    input  wire CK2,
    input  wire EN,
    output wire P1,
    output wire P1B,
    output wire P1D,
    output wire P1DB,
    output wire P2,
    output wire P2B
);
    // start-up hold
    // The register takes CK1 through a buffer of its own, so that the clock tree is built on
    // that net alone and never reaches the CK1 input of the phase request.
    wire hold_clock;
    logic [3:0] hold;

    (* keep *) sg13g2_buf_1 hold_clock_buffer (.X(hold_clock), .A(CK1));

    always_ff @(posedge hold_clock or negedge EN) begin
        if (!EN)
            hold <= 4'b0000;
        else
            hold <= {hold[2:0], 1'b1};
    end

    wire ready;
    (* keep *) sg13g2_and2_1 ready_gate (.X(ready), .A(EN), .B(hold[3]));

    // P1 request, CK1 or not ready
    wire p1_request_n;
    (* keep *) sg13g2_nor2b_1 p1_request (.Y(p1_request_n), .A(CK1), .B_N(ready));

    // P1 waits for the driven P2 line to fall
    // The complement goes through one more inverter, with its first stage sized so that both
    // paths take the same time. A plain inverter after the phase put the complement 50 to 95 ps
    // late, and the outputs took that skew as a common-mode kick of 60 to 100 mV.
    wire p1_x, p1_y, p1_u, p1_v;
    (* keep *) sg13g2_nor2_2 p1_gate (.Y(p1_x), .A(p1_request_n), .B(P2));
    (* keep *) sg13g2_inv_4 p1_inv (.Y(p1_y), .A(p1_x));
    (* keep *) sg13g2_inv_16 p1_drive (.Y(P1), .A(p1_y));
    (* keep *) sg13g2_inv_8 p1b_inv (.Y(p1_u), .A(p1_x));
    (* keep *) sg13g2_inv_4 p1b_mid (.Y(p1_v), .A(p1_u));
    (* keep *) sg13g2_inv_16 p1b_drive (.Y(P1B), .A(p1_v));
    phasegen_keeper p1_keeper (.line(P1), .line_b(P1B));

    // P1D, the driven P1 line through the delay cell
    wire p1d_x, p1d_y, p1d_u, p1d_v;
    (* keep *) sg13g2_dlygate4sd1_1 p1d_delay (.X(p1d_x), .A(P1));
    (* keep *) sg13g2_inv_4 p1d_inv (.Y(p1d_y), .A(p1d_x));
    (* keep *) sg13g2_inv_16 p1d_drive (.Y(P1D), .A(p1d_y));
    (* keep *) sg13g2_inv_4 p1db_inv (.Y(p1d_u), .A(p1d_x));
    (* keep *) sg13g2_inv_4 p1db_mid (.Y(p1d_v), .A(p1d_u));
    (* keep *) sg13g2_inv_16 p1db_drive (.Y(P1DB), .A(p1d_v));
    phasegen_keeper p1d_keeper (.line(P1D), .line_b(P1DB));

    // P2, CK2 and ready, once the driven P1D line has fallen
    wire p2_request_n, p2_x, p2_y, p2_u, p2_v;
    (* keep *) sg13g2_nand2_2 p2_request (.Y(p2_request_n), .A(CK2), .B(ready));
    (* keep *) sg13g2_nor2_2 p2_gate (.Y(p2_x), .A(p2_request_n), .B(P1D));
    (* keep *) sg13g2_inv_4 p2_inv (.Y(p2_y), .A(p2_x));
    (* keep *) sg13g2_inv_16 p2_drive (.Y(P2), .A(p2_y));
    (* keep *) sg13g2_inv_4 p2b_inv (.Y(p2_u), .A(p2_x));
    (* keep *) sg13g2_inv_8 p2b_mid (.Y(p2_v), .A(p2_u));
    (* keep *) sg13g2_inv_16 p2b_drive (.Y(P2B), .A(p2_v));
    phasegen_keeper p2_keeper (.line(P2), .line_b(P2B));
endmodule

`default_nettype wire
