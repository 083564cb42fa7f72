// Self-checking bench of phasegen with the stage's real-number model on the same clocks
`timescale 1ns/1ps

module logic_bench;
    logic CK1 = 1'b0;
    logic CK2 = 1'b0;
    logic EN = 1'b0;
    wire P1, P1B, P1D, P1DB, P2, P2B;

    phasegen dut (.*);

    int failures = 0;
    real gap_min = 1.0e9;

    initial begin
        string sdf;
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);
        else begin
            $display("error: no SDF given");
            $finish;
        end
    end

    // Phases never overlap
    // Only known levels count. The keepers fight their drivers for one inverter delay at each
    // edge, which Icarus shows as x on the line.
    always @(P1 or P1D or P2) begin
        if (P2 === 1'b1 && (P1 === 1'b1 || P1D === 1'b1)) begin
            failures++;
            $display("%0.3f ns: P2 overlaps P1 (%b) or P1D (%b)", $realtime, P1, P1D);
        end
    end

    always @(P1B or P1DB or P2B) begin
        if (P2B === 1'b0 && (P1B === 1'b0 || P1DB === 1'b0)) begin
            failures++;
            $display("%0.3f ns: P2B overlaps P1B (%b) or P1DB (%b)", $realtime, P1B, P1DB);
        end
    end

    // Gap from P1D falling to P2 rising
    realtime p1d_fall = 0;
    always @(negedge P1D) p1d_fall = $realtime;
    always @(posedge P2) if ($realtime - p1d_fall < gap_min) gap_min = $realtime - p1d_fall;

    // Hold: no P2 before four CK1 rising edges after EN rose
    int edges_since_enable = 0;
    always @(posedge CK1 or negedge EN) begin
        if (!EN)
            edges_since_enable <= 0;
        else if (edges_since_enable < 100)
            edges_since_enable <= edges_since_enable + 1;
    end

    always @(posedge P2) begin
        if (EN !== 1'b1 || edges_since_enable < 4) begin
            failures++;
            $display("%0.3f ns: P2 rose %0d CK1 edges after EN", $realtime, edges_since_enable);
        end
    end

    // Levels expected in each phase
    task automatic expect_levels(input string where, input logic p1, input logic p2);
        logic [5:0] seen, wanted;
        seen = {P1, P1B, P1D, P1DB, P2, P2B};
        wanted = {p1, ~p1, p1, ~p1, p2, ~p2};
        if (seen !== wanted) begin
            failures++;
            $display("%0.3f ns, %s: P1 P1B P1D P1DB P2 P2B = %b, expected %b", $realtime, where, seen, wanted);
        end
    endtask

    // Real-number model on the same clocks
    // Without the model file (NO_MODEL) its checks count as one failure, so that the rest of the
    // bench still runs.
    real inp = 0.6, inn = 0.6, outp, outn;
`ifndef NO_MODEL
    umaveld_model model (
        .inp(inp), .inn(inn), .vocm(0.6), .vicm(0.8), .ibias(20.0e-6), .vdd(1.2), .vss(0.0),
        .ck1(CK1), .ck2(CK2), .en(EN), .outp(outp), .outn(outn)
    );
`endif

    // Gain of two within 3 mV: at tt the model's loop gain (4200 and a feedback factor of 0.413)
    // leaves 0.3 mV of gain error at full scale, and its sampled noise is 0.42 mV rms, six sigma of
    // which is 2.5 mV.
    localparam real model_tolerance = 3.0e-3;
    int model_checks = 0;
    real model_error_max = 0.0;

    task automatic check_model(input real vin);
        real error;
        model_checks++;
`ifndef NO_MODEL
        error = (outp - outn) - 2.0 * vin;
        if ($abs(error) > model_error_max)
            model_error_max = $abs(error);
        if (error > model_tolerance || error < -model_tolerance) begin
            failures++;
            $display("%0.3f ns: model gives %0.5f V for %0.5f V in", $realtime, outp - outn, vin);
        end
`endif
    endtask

    // One clock period from CK1 rising, times in ns. CK1 falls at ck1_fall and rises again at 50,
    // CK2 is high from ck2_rise to ck2_fall. The levels are sampled in the middle of each phase
    // and the model at the end of phase 2. EN may change at en_at.
    task automatic period(input real ck1_fall, input real ck2_rise, input real ck2_fall,
                          input real vin = 0.0, input logic check_vin = 1'b0,
                          input real en_at = -1.0, input logic en_to = 1'b1);
        logic running;

        // CK2 may fall after the next CK1 rising edge
        fork
            begin
                #(ck2_rise) CK2 = 1'b1;
                #(ck2_fall - ck2_rise) CK2 = 1'b0;
            end
        join_none

        inp = 0.6 + vin / 2.0;
        inn = 0.6 - vin / 2.0;
        fork
            begin
                CK1 = 1'b1;
                #(ck1_fall) CK1 = 1'b0;
                #(50.0 - ck1_fall);
            end
            if (en_at >= 0.0) begin
                #(en_at) EN = en_to;
            end
            begin
                #12.0 expect_levels("phase 1", 1'b1, 1'b0);
                running = EN === 1'b1 && edges_since_enable >= 4 && (en_at < 0.0 || en_at > 37.0);
                #25.0 expect_levels("phase 2", running ? 1'b0 : 1'b1, running);
            end
            if (check_vin) begin
                #48.5 check_model(vin);
            end
        join
    endtask

    // Clock gaps, 50% points
    localparam real normal_fall = 24.8, normal_rise = 25.0, normal_end = 49.0;
    localparam real tight_fall = 24.9, tight_rise = 25.0, tight_end = 49.9;
    localparam real overlap_fall = 25.0, overlap_rise = 24.0, overlap_end = 51.0;

    initial begin
        #1.0;

        // EN low, then high in phase 1, and four clocks of hold
        repeat (2) period(normal_fall, normal_rise, normal_end);
        period(normal_fall, normal_rise, normal_end, 0.0, 1'b0, 5.0, 1'b1);
        repeat (5) period(normal_fall, normal_rise, normal_end);

        // Model on four inputs across the range
        period(normal_fall, normal_rise, normal_end, -0.25, 1'b1);
        period(normal_fall, normal_rise, normal_end, 0.25, 1'b1);
        period(normal_fall, normal_rise, normal_end, -0.1, 1'b1);
        period(normal_fall, normal_rise, normal_end, 0.02, 1'b1);

        // CK2 rising 0.1 ns after CK1 falls, and CK1 rising 0.1 ns after CK2 falls
        repeat (3) period(tight_fall, tight_rise, tight_end);

        // CK2 overlapping CK1 at both ends
        repeat (3) period(overlap_fall, overlap_rise, overlap_end);

        // EN falling inside phase 2, then rising inside phase 2, with the hold again
        period(tight_fall, tight_rise, tight_end, 0.0, 1'b0, 30.0, 1'b0);
        period(tight_fall, tight_rise, tight_end);
        period(tight_fall, tight_rise, tight_end, 0.0, 1'b0, 30.0, 1'b1);
        repeat (5) period(tight_fall, tight_rise, tight_end);
        period(normal_fall, normal_rise, normal_end, 0.2, 1'b1);

        // EN falling inside phase 2 with the clocks overlapping
        period(overlap_fall, overlap_rise, overlap_end, 0.0, 1'b0, 40.0, 1'b0);
        period(overlap_fall, overlap_rise, overlap_end);

        if (model_checks != 5) begin
            failures++;
            $display("error: %0d model checks ran, 5 expected", model_checks);
        end
`ifdef NO_MODEL
        failures++;
        $display("error: no real-number model, its %0d checks did not run", model_checks);
`endif

        // A gap of nothing means that the SDF never reached the cells
        if (gap_min < 0.05 || gap_min > 2.0) begin
            failures++;
            $display("error: least P1D to P2 gap of %0.3f ns, outside 0.05 to 2 ns", gap_min);
        end
        $display("gap_min_ns = %0.3f", gap_min);
        $display("model_error_mv = %0.3f", model_error_max * 1.0e3);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
