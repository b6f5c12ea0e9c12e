`timescale 1ns / 1ps

module mode_control #(
    parameter int POWERUP_CYCLES = 600,
    parameter int SWITCH_CYCLES = 100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fast_req,
    input  logic good,
    output logic fast,
    output logic ready
);

    localparam int WIDTH = $clog2((POWERUP_CYCLES > SWITCH_CYCLES ? POWERUP_CYCLES : SWITCH_CYCLES) + 1);

    logic reset_meta, reset_n;
    logic good_meta, good_sync;
    logic [WIDTH-1:0] count;
    logic held;
    logic change;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // good synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            good_meta <= 1'b0;
            good_sync <= 1'b0;
        end else begin
            good_meta <= good;
            good_sync <= good_meta;
        end
    end

    // wait counter
    // a change of fast during the power-up wait keeps the longer of the two waits
    assign change = fast_req != fast;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fast <= 1'b0;
            count <= WIDTH'(POWERUP_CYCLES);
            held <= 1'b1;
        end else begin
            fast <= fast_req;
            if (!good_sync)
                count <= WIDTH'(POWERUP_CYCLES);
            else if (change && count <= WIDTH'(SWITCH_CYCLES))
                count <= WIDTH'(SWITCH_CYCLES);
            else if (count != '0)
                count <= count - 1'b1;
            held <= !good_sync || change || count > WIDTH'(1);
        end
    end

    // ready drops in the same cycle as good_sync and as soon as fast_req differs from fast,
    // so a requester on this clock never samples a stale 1
    assign ready = !held && good_sync && !change;

endmodule
