`timescale 1ns/1ps

module ref_monitor #(
    parameter int LOR_SAMPLES  = 2,
    parameter int GOOD_SAMPLES = 16
) (
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       arm,
    input  logic [3:0] ratio,
    input  logic [3:0] ref_phase,
    output logic       lost
);

    localparam int MISS_WIDTH = $clog2(LOR_SAMPLES + 1);
    localparam int GOOD_WIDTH = $clog2(GOOD_SAMPLES + 1);

    logic                  arm_meta;
    logic                  armed;
    logic [3:0]            phase_meta;
    logic [3:0]            phase_sync;
    logic [3:0]            previous;
    logic [3:0]            divide;
    logic                  tick;
    logic [MISS_WIDTH-1:0] misses;
    logic [GOOD_WIDTH-1:0] good;

    // ref_phase is a Gray count of clk_ref edges, so a synchronised sample is always a valid count.
    // Four bits make a sample look unchanged only if 16 edges passed between two samples.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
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

    // one sample every M cycles of cnt_clk, a reference period in lock; fb_clk itself cannot
    // serve, because the counter holds it while the control is preset
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            divide <= '0;
            tick   <= 1'b0;
        end else begin
            tick   <= divide == 4'd0;
            divide <= divide == 4'd0 ? ratio : divide - 4'd1;
        end
    end

    // two samples without a change set lost, a run of changed samples clears it
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            misses   <= '0;
            good     <= '0;
            lost     <= 1'b0;
        end else if (tick) begin
            previous <= phase_sync;
            if (!armed) begin
                misses <= '0;
                good   <= '0;
                lost   <= 1'b0;
            end else if (phase_sync == previous) begin
                good <= '0;
                if (misses == MISS_WIDTH'(LOR_SAMPLES - 1)) begin
                    lost <= 1'b1;
                end else begin
                    misses <= misses + 1'b1;
                end
            end else begin
                misses <= '0;
                if (!lost) begin
                    good <= '0;
                end else if (good == GOOD_WIDTH'(GOOD_SAMPLES - 1)) begin
                    good <= '0;
                    lost <= 1'b0;
                end else begin
                    good <= good + 1'b1;
                end
            end
        end
    end

endmodule
