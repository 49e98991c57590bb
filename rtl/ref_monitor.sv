`timescale 1ns/1ps

module ref_monitor #(
    parameter int LOR_SAMPLES = 2
) (
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       arm,
    input  logic [3:0] spacing,
    input  logic [3:0] ref_phase,
    input  logic       ring_ping,
    output logic       ring_pong,
    output logic       lost
);

    localparam int MISS_WIDTH = $clog2(LOR_SAMPLES + 1);

    logic                  reset_n;
    logic                  arm_meta;
    logic                  armed;
    logic [3:0]            phase_meta;
    logic [3:0]            phase_sync;
    logic [3:0]            previous;
    logic                  half;
    logic [3:0]            divide;
    logic                  tick;
    logic [MISS_WIDTH-1:0] misses;

    // the sequencer clears lost without cnt_clk, since the ring may have stopped in a long hold
    assign reset_n = rst_n && !clear;

    // ref_phase is a Gray count of clk_ref edges, so a synchronised sample is always a valid count.
    // Four bits make a sample look unchanged only if 16 edges passed between two samples.
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            arm_meta   <= 1'b0;
            armed      <= 1'b0;
            phase_meta <= '0;
            phase_sync <= '0;
        end else begin
            arm_meta   <= arm;
            armed      <= arm_meta;
            phase_meta <= ref_phase;
            phase_sync <= phase_meta;
        end
    end

    // one sample every 2 (spacing + 1) cycles of cnt_clk, about a reference period: the sequencer
    // sets spacing from its own counts of the ring, so it never follows the ratio
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            half   <= 1'b0;
            divide <= '0;
            tick   <= 1'b0;
        end else begin
            half <= !half;
            tick <= half && divide == 4'd0;
            if (half) begin
                divide <= divide == 4'd0 ? spacing : divide - 4'd1;
            end
        end
    end

    // two samples without a change set lost, which only the sequencer's clear ends
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            previous <= '0;
            misses   <= '0;
            lost     <= 1'b0;
        end else if (tick) begin
            previous <= phase_sync;
            if (!armed) begin
                misses <= '0;
                lost   <= 1'b0;
            end else if (phase_sync == previous) begin
                if (misses == MISS_WIDTH'(LOR_SAMPLES - 1)) begin
                    lost <= 1'b1;
                end else begin
                    misses <= misses + 1'b1;
                end
            end else begin
                misses <= '0;
            end
        end
    end

    // echo of the sequencer's ping, which tells it whether the ring runs
    sync_bit echo_s (.clk(cnt_clk), .rst_n(rst_n), .d(ring_ping), .q(ring_pong));

endmodule
