`timescale 1ns / 1ps

module mode_control_tb;

    localparam real TOLERANCE = 0.5e-3;
    localparam real VDD = 3.3;

    logic clk = 1'b0;
    logic rst_n;
    logic fast_req = 1'b0;
    logic kick = 1'b0;
    logic fast, ready, good;
    real vdd = 0.0;
    real vref;

    gelref_model reference (
        .vdd(vdd), .temp(27.0), .fast(fast), .kick(kick), .vref(vref), .good(good)
    );

    mode_control dut (
        .clk(clk), .rst_n(rst_n), .fast_req(fast_req), .good(good), .fast(fast), .ready(ready)
    );

    always #10 clk = !clk;

    // the controller's own waits; Icarus takes no hierarchical name in a constant
    int powerup_cycles;
    int switch_cycles;
    initial begin
        powerup_cycles = dut.POWERUP_CYCLES;
        switch_cycles = dut.SWITCH_CYCLES;
    end

    int failures = 0;
    int checks = 0;
    string scenario = "calibration";

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %s at %t: %s", scenario, $realtime, message);
    endtask

    // settled reference in each mode, measured before the checks start
    real settled [2];
    logic calibrated = 1'b0;

    // edge counters, sampled before each edge as a register on clk would see them
    int since_change = 0;
    int since_reset = 0;
    int good_high = 0;
    int good_low = 0;
    logic fast_seen = 1'b0;
    logic request_before = 1'b0;
    int ready_edges = 0;
    int lag_edges = 0;
    real lag_error = 0.0;
    real error;

    always @(posedge clk) begin
        checks++;

        if ((^{fast, ready}) === 1'bx)
            fail($sformatf("unknown output (fast = %b, ready = %b)", fast, ready));

        if (fast !== fast_seen) begin
            since_change = 1;
            fast_seen = fast;
        end else if (since_change < 1_000_000) begin
            since_change++;
        end
        since_reset = rst_n ? since_reset + 1 : 0;
        good_high = good === 1'b1 ? good_high + 1 : 0;
        good_low = good === 1'b1 ? 0 : good_low + 1;

        if (!rst_n && (fast !== 1'b0 || ready !== 1'b0))
            fail("fast or ready high in reset");
        if (since_reset >= 4 && fast !== request_before)
            fail("fast does not follow fast_req one cycle later");

        if (ready === 1'b1) begin
            ready_edges++;
            if (since_change <= switch_cycles)
                fail($sformatf("ready %0d cycles after fast changed", since_change));
            if (good_low == 0 && good_high <= powerup_cycles)
                fail($sformatf("ready after good has been high for %0d cycles", good_high));
            if (since_reset <= powerup_cycles)
                fail($sformatf("ready %0d cycles after the reset was released", since_reset));
            if (good_low >= 3)
                fail($sformatf("ready after good has been low for %0d cycles", good_low));
            if (fast_req !== fast)
                fail("ready while fast_req differs from fast");
            error = vref - settled[fast];
            if (error < 0.0)
                error = -error;
            // ready falls two edges after good by design, and the model's vref leaves at once,
            // so those edges are counted apart from the failures
            if (calibrated && error > TOLERANCE && good_low > 0) begin
                lag_edges++;
                if (error > lag_error)
                    lag_error = error;
            end else if (calibrated && error > TOLERANCE) begin
                fail($sformatf("ready with vref %.3f mV from its settled value",
                               (vref - settled[fast]) * 1e3));
            end
        end

        request_before = fast_req;
    end

    // stimulus helpers
    task automatic ramp(input real target, input real microseconds);
        real start;
        int steps;
        start = vdd;
        steps = int'(microseconds * 100.0);
        for (int step = 1; step <= steps; step++) begin
            #10 vdd = start + (target - start) * step / steps;
        end
    endtask

    // the delay lets the request land before the caller looks at ready
    task automatic request(input logic value);
        @(posedge clk);
        fast_req <= value;
        #1;
    endtask

    // ready must rise within the given number of edges
    task automatic wait_ready(input int limit, input string what);
        int count;
        count = 0;
        while (ready !== 1'b1 && count <= limit) begin
            @(posedge clk);
            count++;
        end
        if (ready !== 1'b1)
            fail($sformatf("ready not back %0d cycles after %s", limit, what));
        @(posedge clk);
    endtask

    // a requester on the same clock: raises fast_req after edge N and samples ready at edge N+1
    task automatic same_clock(input logic value);
        @(posedge clk);
        fast_req <= value;
        @(posedge clk);
        if (ready !== 1'b0)
            fail("the same-clock requester read ready = 1 on the edge after its request");
        wait_ready(switch_cycles + 3, "a change of fast");
    endtask

    task automatic reset_pulse(input real delay);
        #(delay) rst_n = 1'b0;
        #1;
        if (fast !== 1'b0 || ready !== 1'b0)
            fail("outputs not cleared at once by the asynchronous reset");
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    real earlier;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;

        // calibration: settled vref in each mode after long dwells, then the supply is removed
        #1000 rst_n = 1'b1;
        ramp(VDD, 10.0);
        wait_ready(powerup_cycles + 2000, "the supply ramp");
        for (int mode = 0; mode < 2; mode++) begin
            request(mode[0]);
            #80000 earlier = vref;
            #20000 settled[mode] = vref;
            if (vref - earlier > 20e-6 || earlier - vref > 20e-6)
                fail($sformatf("vref still moves by %.1f uV in 20 us", (vref - earlier) * 1e6));
            $display("settled vref with fast = %0d: %.6f V", mode, settled[mode]);
        end
        request(1'b0);
        rst_n = 1'b0;
        ramp(0.0, 1.0);
        #5000 calibrated = 1'b1;

        // power-up from reset, with fast_req moving during the wait
        scenario = "power-up";
        #1000 rst_n = 1'b1;
        ramp(VDD, 10.0);
        @(posedge good);
        repeat (100) @(posedge clk);
        request(1'b1);
        repeat (300) @(posedge clk);
        request(1'b0);
        repeat (powerup_cycles - 450) @(posedge clk);
        request(1'b1);
        wait_ready(switch_cycles + 60, "the power-up wait");

        // same-clock requester, both ways
        scenario = "same-clock request";
        repeat (20) @(posedge clk);
        same_clock(1'b0);
        repeat (20) @(posedge clk);
        same_clock(1'b1);
        same_clock(1'b0);

        // back-to-back requests: a one-cycle pulse, then changes inside the wait
        scenario = "back-to-back requests";
        request(1'b1);
        request(1'b0);
        wait_ready(switch_cycles + 3, "a one-cycle request");
        request(1'b1);
        repeat (switch_cycles / 2) @(posedge clk);
        request(1'b0);
        repeat (switch_cycles - 3) @(posedge clk);
        request(1'b1);
        repeat (switch_cycles - 1) @(posedge clk);
        request(1'b0);
        wait_ready(switch_cycles + 3, "back-to-back requests");
        for (int count = 0; count < 8; count++)
            request(!fast_req);
        wait_ready(switch_cycles + 3, "a burst of requests");

        // good drops while ready is high, with a request while it is low
        scenario = "supply dip";
        request(1'b1);
        wait_ready(switch_cycles + 3, "a change of fast");
        ramp(2.0, 0.5);
        #2000;
        if (ready !== 1'b0)
            fail("ready still high 2 us after good fell");
        request(1'b0);
        ramp(VDD, 0.5);
        wait_ready(powerup_cycles + 2000, "the supply dip");

        // reset in the middle of a mode change and while ready is high
        scenario = "reset in a mode change";
        request(1'b1);
        repeat (40) @(posedge clk);
        reset_pulse(3.0);
        wait_ready(powerup_cycles + 6, "a reset in a mode change");
        scenario = "reset while ready";
        request(1'b0);
        wait_ready(switch_cycles + 3, "a change of fast");
        reset_pulse(13.0);
        wait_ready(powerup_cycles + 6, "a reset while ready");

        // requests while the reset is held
        scenario = "requests in reset";
        rst_n = 1'b0;
        request(1'b1);
        repeat (5) @(posedge clk);
        request(1'b0);
        request(1'b1);
        #3 rst_n = 1'b1;
        wait_ready(powerup_cycles + 6, "requests in reset");

        scenario = "end";
        repeat (10) @(posedge clk);
        if (ready_edges < 1000)
            fail($sformatf("ready was high on only %0d edges", ready_edges));
        $display("checks = %0d", checks);
        $display("lag_edges = %0d", lag_edges);
        $display("lag_error_mv = %.3f", lag_error * 1e3);
        $display("failures = %0d", failures);
        $display("logic bench done");
        $finish;
    end

endmodule
