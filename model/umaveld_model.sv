// Real-number model of the Umaveld gain-of-2 stage.
// In phase 1 the outputs are reset to the common mode and the differential input is tracked. In phase 2 the
// stage behaves as a two-pole opamp in its loop: an integrator whose input error saturates (the slew), an
// output pole, and a target of twice the sampled input less the loop's gain error, plus one draw of sampled
// noise. Phase 2 waits for four CK1 rising edges with EN high, as the phase generator's start-up hold does.

`timescale 1ns / 1ps

module umaveld_model #(
    // Defaults: make model at tt (1.20 V, 27 C), extracted ota
    parameter real OPEN_LOOP_GAIN    = 2734.3,    // V/V
    parameter real FEEDBACK_FACTOR   = 0.41309,
    parameter real SLEW_RATE         = 0.18120,   // V/ns, differential
    parameter real NATURAL_FREQUENCY = 1.3482,    // rad/ns, closed loop
    parameter real DAMPING           = 1.0150,
    parameter real PHASE_DELAY       = 0.7047,    // ns, CK2 to P2
    parameter real COMMON_MODE_ERROR = 1.995e-3,  // V
    parameter real NOISE_RMS         = 440.0e-6,  // V, differential, one draw a sample
    parameter int  SEED              = 1
) (
    input  real  inp, inn, vocm, vicm, ibias, vdd, vss,
    input  logic ck1, ck2, en,
    output real  outp, outn
);

    // Fixed step, so that every simulator takes the same path
    localparam real STEP = 0.01;

    // Below these the stage is taken as unpowered, and the outputs sit at VSS
    localparam real MIN_SUPPLY = 1.0;
    localparam real MIN_BIAS = 10e-6;

    localparam real PI = 3.14159265358979;

    // Loop in terms of its two poles
    localparam real LOOP_GAIN = OPEN_LOOP_GAIN * FEEDBACK_FACTOR;
    localparam real GAIN = 2.0 * LOOP_GAIN / (1.0 + LOOP_GAIN);
    localparam real UNITY = NATURAL_FREQUENCY / (2.0 * DAMPING);
    localparam real OUTPUT_POLE = 2.0 * DAMPING * NATURAL_FREQUENCY;
    localparam real ERROR_LIMIT = SLEW_RATE / UNITY;

    // Start-up hold
    logic [3:0] startup;
    logic ready;

    always @(posedge ck1 or negedge en)
        if (!en)
            startup <= '0;
        else
            startup <= {startup[2:0], 1'b1};

    assign ready = (startup == 4'b1111);

    // Time phase 2 was last asked for
    real request_time = 0.0;

    always @(posedge ck2 or posedge en)
        request_time = $realtime;

    // Seeded normal draws, a 64-bit LCG into Box-Muller
    longint unsigned state = 64'(SEED);

    function automatic real uniform();
        state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real first, second;
        first = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // Stage state, all differential
    real sampled = 0.0;
    real target = 0.0;
    real integrator = 0.0;
    real output_diff = 0.0;
    logic amplifying = 1'b0;

    real pole_share;
    initial pole_share = 1.0 - $exp(-OUTPUT_POLE * STEP);

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // The update runs half a step off the 10 ps grid, so that a clock edge on the grid never
    // races it.
    initial begin
        #(STEP / 2);
        forever begin
            update();
            #(STEP);
        end
    end

    task automatic update();
        logic powered, phase1, phase2;
        real common;

        powered = (vdd - vss >= MIN_SUPPLY) && (ibias >= MIN_BIAS);
        phase1 = ck1 || !en || !ready;
        phase2 = !phase1 && ck2 && en && ($realtime - request_time >= PHASE_DELAY);

        if (!powered) begin
            integrator = 0.0;
            output_diff = 0.0;
            amplifying = 1'b0;
        end else if (phase1) begin
            sampled = inp - inn;
            integrator = 0.0;
            output_diff = 0.0;
            amplifying = 1'b0;
        end else if (phase2) begin
            if (!amplifying)
                target = GAIN * sampled + NOISE_RMS * normal();
            amplifying = 1'b1;
            integrator = integrator + STEP * UNITY * clip(target - output_diff, -ERROR_LIMIT, ERROR_LIMIT);
            output_diff = output_diff + (integrator - output_diff) * pole_share;
        end

        common = vocm + COMMON_MODE_ERROR;
        if (powered) begin
            outp = clip(common + output_diff / 2.0, vss, vdd);
            outn = clip(common - output_diff / 2.0, vss, vdd);
        end else begin
            outp = vss;
            outn = vss;
        end
    endtask

endmodule
