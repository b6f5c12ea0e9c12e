`timescale 1ns / 1ps

module mode_control_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic fast_req = 1'b0;
    logic good = 1'b0;
    logic fast, ready;
    int unknown = 0;
    int samples = 0;

    mode_control #(.POWERUP_CYCLES(20), .SWITCH_CYCLES(10)) dut (
        .clk(clk), .rst_n(rst_n), .fast_req(fast_req), .good(good), .fast(fast), .ready(ready)
    );

    initial begin
        #40;
        forever #10 clk = !clk;
    end

    task automatic sample(input string where);
        samples++;
        // $isunknown on a concatenation reads 1 for known bits in Icarus 13
        if ((^{fast, ready}) === 1'bx) begin
            unknown++;
            $display("unknown output %s at %t: fast = %b, ready = %b", where, $time, fast, ready);
        end
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) begin
            @(posedge clk);
            #1 sample(where);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset before the clock runs: the outputs must be known without an edge
        rst_n = 1'b0;
        #5 sample("in reset before the first clock edge");

        cycles(3, "in reset");
        good = 1'b1;
        #3 rst_n = 1'b1;
        cycles(30, "after the release");

        // reset in the middle of a wait and after ready
        fast_req = 1'b1;
        cycles(3, "during a mode change");
        #7 rst_n = 1'b0;
        #1 sample("just after an asynchronous reset");
        cycles(2, "in reset");
        rst_n = 1'b1;
        cycles(40, "after the second release");
        fast_req = 1'b0;
        cycles(15, "after a mode change");

        // release on the same edge as good rises
        good = 1'b0;
        rst_n = 1'b0;
        cycles(2, "in reset");
        @(negedge clk);
        rst_n = 1'b1;
        good = 1'b1;
        cycles(30, "after a release with good rising");

        $display("samples = %0d", samples);
        $display("x_outputs = %0d", unknown);
        $display("reset test done");
        $finish;
    end

endmodule
