`timescale 1ns/1ps

// power-up in fast mode, then the ten kicks of a conversion as in the main bench
module kicks_tb;
    parameter real vdd_level = 3.3;
    parameter real temperature = 27.0;
    parameter string record = "model_kicks.txt";

    real vdd = 0.0;
    real vref;
    logic good;
    logic kick = 1'b0;

    gelref_model #(
`include "gelref_fit.svh"
    ) model (.vdd(vdd), .temp(temperature), .fast(1'b1), .kick(kick), .vref(vref), .good(good));

    initial
        for (int step = 1; step <= 1000; step++)
            #10 vdd = vdd_level * step / 1000.0;

    // the switch conducts from the middle of its 1 ns edges
    initial begin
        #40000.5;
        repeat (10) begin
            kick = 1'b1;
            #110 kick = 1'b0;
            #15;
        end
    end

    initial begin
        int handle;
        handle = $fopen(record, "w");
        #39900;
        repeat (3200) begin
            $fwrite(handle, "%.9e %.9e %0d\n", $realtime * 1e-9, vref, kick);
            #0.5;
        end
        $fclose(handle);
        $finish;
    end
endmodule
