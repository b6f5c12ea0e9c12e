`timescale 1ns/1ps

// power-ups at the eleven temperatures of the tc bench, one instance each
module tc_tb;
    parameter real vdd_level = 3.3;
    parameter string record = "model_tc.txt";

    localparam int count = 11;

    real vdd = 0.0;
    real vref [count];

    for (genvar i = 0; i < count; i++) begin : reference
        real temperature = -25.0 + 15.0 * i;
        real level;
        logic good;

        gelref_model #(
`include "gelref_fit.svh"
        ) model (.vdd(vdd), .temp(temperature), .fast(1'b1), .kick(1'b0), .vref(level), .good(good));

        // Icarus copies a real port into an array only in procedural code
        initial forever #5 vref[i] = level;
    end

    // 10 us supply ramp in 10 ns steps
    initial
        for (int step = 1; step <= 1000; step++)
            #10 vdd = vdd_level * step / 1000.0;

    initial begin
        int handle;
        handle = $fopen(record, "w");
        #38000;
        repeat (201) begin
            $fwrite(handle, "%.9e", $realtime * 1e-9);
            for (int i = 0; i < count; i++)
                $fwrite(handle, " %.9e", vref[i]);
            $fwrite(handle, "\n");
            #10;
        end
        $fclose(handle);
        $finish;
    end
endmodule
