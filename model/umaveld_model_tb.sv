// Testbench of the real-number model for the model bench: +mode=step or +mode=sndr, +out=FILE
`timescale 1ns / 1ps

module umaveld_model_tb;

    // The model bench writes the measured parameters here
`ifdef UMAVELD_MEASURED
`include "umaveld_model_params.svh"
`else
`define UMAVELD_MODEL_PARAMETERS
`endif

    localparam real VDD = 1.2;
    localparam real COMMON = 0.6;
    localparam real FULL_SCALE = 0.5;

    // Clocks on a 10 ps grid, 50% points: CK1 high 25.6 ns, CK2 high 24 ns, 0.2 ns gaps, 20 MS/s
    localparam real PERIOD = 50.0;
    localparam real CK1_RISE = 1.0;
    localparam real CK1_HIGH = 25.6;
    localparam real GAP = 0.2;
    localparam real CK2_HIGH = 24.0;

    // Step: minus full scale for six cycles, then plus full scale, with the last phase 2 held
    localparam int STEP_CYCLE = 6;
    localparam real HELD = 50.0;

    // Tone: SNDR_CYCLES periods in SNDR_SAMPLES samples, after SNDR_WARMUP cycles
    localparam int SNDR_SAMPLES = 4096;
    localparam int SNDR_CYCLES = 2047;
    localparam int SNDR_WARMUP = 8;

    real inp = COMMON, inn = COMMON, outp, outn;
    logic ck1 = 1'b0, ck2 = 1'b0, en = 1'b1;
    string mode, path;
    int file;
    int samples = 0;
    bit tone = 1'b0;

    umaveld_model `UMAVELD_MODEL_PARAMETERS dut (
        .inp(inp), .inn(inn), .vocm(COMMON), .vicm(0.8), .ibias(20e-6), .vdd(VDD), .vss(0.0),
        .ck1(ck1), .ck2(ck2), .en(en), .outp(outp), .outn(outn));

    task automatic cycle(input real held);
        ck1 = 1'b1;
        #(CK1_HIGH);
        ck1 = 1'b0;
        #(GAP);
        ck2 = 1'b1;
        #(held);
        ck2 = 1'b0;
        #(GAP);
    endtask

    task automatic differential(input real value);
        inp = COMMON + value / 2.0;
        inn = COMMON - value / 2.0;
    endtask

    // Input tone, updated off the grid of the clocks and of the model
    initial begin
        #0.003;
        forever begin
            if (tone)
                differential(FULL_SCALE / 2.0
                             * $sin(2.0 * 3.14159265358979 * SNDR_CYCLES / SNDR_SAMPLES / PERIOD * ($realtime - CK1_RISE)));
            #0.01;
        end
    end

    // Each held sample, as the ADC takes it when CK2 falls
    always @(negedge ck2)
        if (mode == "sndr" && $realtime > (SNDR_WARMUP + 1) * PERIOD && samples < SNDR_SAMPLES) begin
            $fdisplay(file, "%.12e", outp - outn);
            samples = samples + 1;
        end

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path)) begin
            $display("error: give +mode=step or +mode=sndr, and +out=FILE");
            $finish;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", path);
            $finish;
        end
        #(CK1_RISE);

        if (mode == "step") begin
            $fdisplay(file, "time ck2 outp outn vocm");
            differential(-FULL_SCALE / 2.0);
            for (int number = 0; number < STEP_CYCLE; number++) begin
                if (number == STEP_CYCLE - 1)
                    fork
                        begin
                            #(CK1_HIGH + GAP + 10.0);
                            differential(FULL_SCALE / 2.0);
                        end
                    join_none
                cycle(CK2_HIGH);
            end
            fork
                cycle(HELD);
                // Record from shortly before the step, 7 ps after each grid point
                begin
                    #(CK1_HIGH - 5.0 + 0.007);
                    while ($realtime < STEP_CYCLE * PERIOD + CK1_RISE + CK1_HIGH + GAP + HELD) begin
                        $fdisplay(file, "%.6f %.6f %.9f %.9f %.9f", $realtime, ck2 ? VDD : 0.0, outp, outn, COMMON);
                        #0.01;
                    end
                end
            join
        end else if (mode == "sndr") begin
            tone = 1'b1;
            while (samples < SNDR_SAMPLES)
                cycle(CK2_HIGH);
        end else
            $display("error: unknown mode %s", mode);

        $fclose(file);
        $finish;
    end

endmodule
