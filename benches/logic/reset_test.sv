// Reset test of phasegen: no unknown output once EN low has reset it, nor with EN high from
// power-up once four CK1 clocks have flushed the hold
`timescale 1ns/1ps

module reset_test;
    logic CK1 = 1'b0;
    logic CK2 = 1'b0;
    logic EN;
    wire P1, P1B, P1D, P1DB, P2, P2B;

    phasegen dut (.*);

    int unknowns = 0;
    int samples = 0;
    logic checking = 1'b0;

    // Outputs are sampled where they have settled, at least 1 ns from any clock edge, because
    // the keepers fight their drivers for one inverter delay at each edge.
    task automatic sample();
        logic [5:0] seen;
        seen = {P1, P1B, P1D, P1DB, P2, P2B};
        if (checking) begin
            samples++;
            for (int i = 0; i < 6; i++) begin
                if (seen[i] === 1'bx || seen[i] === 1'bz)
                    unknowns++;
            end
            if ($isunknown(seen))
                $display("%0.3f ns: P1 P1B P1D P1DB P2 P2B = %b", $realtime, seen);
        end
    endtask

    // One period from CK1 rising, with the 0.2 ns gaps of the stage
    task automatic period(input real en_at = -1.0);
        fork
            begin
                CK1 = 1'b1;
                #24.8 CK1 = 1'b0;
                #0.2 CK2 = 1'b1;
                #24.0 CK2 = 1'b0;
                #1.0;
            end
            if (en_at >= 0.0) begin
                #(en_at) EN = 1'b1;
            end
            begin
                #6.0 sample();
                #6.0 sample();
                #8.0 sample();
                #3.8 sample();
                #7.2 sample();
                #6.0 sample();
                #7.0 sample();
                #4.0 sample();
            end
        join
    endtask

    initial begin
        string sdf;
        logic en_high;

        en_high = $test$plusargs("en_high");
        EN = en_high;
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);
        else begin
            $display("error: no SDF given");
            $finish;
        end

        #1.0;
        if (en_high) begin
            // No reset at all: four CK1 rising edges flush whatever the register powered up with
            repeat (3) period();
            fork
                period();
                #5.0 checking = 1'b1;
            join
        end else begin
            // Reset by EN low, then four clocks of hold
            #1.0 checking = 1'b1;
            repeat (2) period();
            period(5.0);
            repeat (4) period();
        end
        repeat (6) period();

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
