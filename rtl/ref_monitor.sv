`timescale 1ns/1ps

module ref_monitor (
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       restart,
    input  logic       arm,
    input  logic       ramp,
    input  logic [3:0] spacing,
    input  logic [4:0] first_limit,
    input  logic [3:0] ref_phase,
    input  logic       ring_ping,
    output logic       ring_pong,
    output logic       lost
);

    logic       reset_n;
    logic       arm_meta;
    logic       armed;
    logic       ramp_meta;
    logic       ramp_sync;
    logic [3:0] phase_meta;
    logic [3:0] phase_sync;
    logic [3:0] previous;
    logic [1:0] priming;
    logic       primed;
    logic       seen;
    logic       measured;
    logic [3:0] divide;
    logic       tick;
    logic [4:0] since;
    logic [4:0] period;
    logic       period_ramp;
    logic [4:0] limit;
    logic [6:0] stretched;
    logic       restart_meta;
    logic       restart_sync;
    logic       restart_seen;
    logic       fresh;

    // clear resets the monitor without cnt_clk while the ring is parked or stopped, and keeps the
    // period it measured, so that only a power-up starts from first_limit; a ring that restarts from a
    // lower control then reads slower, which delays the flag and never raises it early. With the ring
    // running the sequencer asks for a restart instead, which the monitor takes once on each rise of
    // the request on its own clock, so that a reference that stops while the request stands is still
    // flagged.
    assign reset_n = rst_n && !clear;

    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            restart_meta <= 1'b0;
            restart_sync <= 1'b0;
            restart_seen <= 1'b0;
        end else begin
            restart_meta <= restart;
            restart_sync <= restart_meta;
            restart_seen <= restart_sync;
        end
    end

    assign fresh = restart_sync && !restart_seen;

    // ref_phase is a Gray count of clk_ref edges, so a synchronised sample is always a valid count.
    // Four bits make a sample look unchanged only if 16 edges passed between two samples.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_meta   <= 1'b0;
            armed      <= 1'b0;
            ramp_meta  <= 1'b0;
            ramp_sync  <= 1'b0;
            phase_meta <= '0;
            phase_sync <= '0;
        end else begin
            arm_meta   <= arm;
            armed      <= arm_meta;
            ramp_meta  <= ramp;
            ramp_sync  <= ramp_meta;
            phase_meta <= ref_phase;
            phase_sync <= phase_meta;
        end
    end

    // a tick every spacing + 1 cycles of cnt_clk, 6.7 to 11.6 ticks a reference period at the band's
    // mid-window speed at tt; the sequencer sets spacing from the band alone, never from the ratio
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            divide <= '0;
            tick   <= 1'b0;
        end else begin
            tick   <= divide == 4'd0;
            divide <= divide == 4'd0 ? spacing : divide - 4'd1;
        end
    end

    // the limit in unchanged ticks: twice the reference period that the monitor last measured in its
    // own ticks, plus one for the synchroniser's jitter, or three times while the ring starts from rest
    // and may speed up by up to twice a period (ramp as it stood on the measuring tick),
    // at most 31. So the flag follows the ring's speed and not the band table's. Until it has measured
    // a period, first_limit from the band table, which relies on the preset having brought the
    // control to the window's middle before the regulator starts. limit holds the limit less one,
    // set a cycle after the measuring tick from the registered period; the count of unchanged ticks
    // cannot reach it before that, since every limit is at least 3. since counts the unchanged ticks
    // after a change, so the flag compares two registers for equality.
    assign stretched = period_ramp ? {period, 1'b0} + {2'b00, period} : {1'b0, period, 1'b0};

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            limit <= '0;
        end else if (!measured) begin
            limit <= first_limit - 5'd1;
        end else begin
            limit <= stretched > 7'd30 ? 5'd30 : stretched[4:0];
        end
    end

    // a ring that was stopped holds a stale count in the synchroniser for its first two cycles, so
    // after a reset, a clear, a restart or disarming the monitor waits three cycles, then its first
    // tick only takes the count: no stale or reset value is judged. A change starts the count of
    // unchanged ticks again, and the second change after priming measures a period.
    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            priming <= '0;
        end else if (fresh || (tick && !armed)) begin
            priming <= '0;
        end else if (priming != 2'd3) begin
            priming <= priming + 2'd1;
        end
    end

    // the measured period, kept through a clear and a restart
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            measured    <= 1'b0;
            period      <= '0;
            period_ramp <= 1'b0;
        end else if (tick && !armed) begin
            measured <= 1'b0;
        end else if (tick && primed && seen && !fresh && phase_sync != previous) begin
            measured    <= 1'b1;
            period      <= since == 5'd31 ? 5'd31 : since + 5'd1;
            period_ramp <= ramp_sync;
        end
    end

    always_ff @(posedge cnt_clk or negedge reset_n) begin
        if (!reset_n) begin
            previous <= '0;
            primed   <= 1'b0;
            seen     <= 1'b0;
            since    <= '0;
            lost     <= 1'b0;
        end else if (fresh) begin
            primed <= 1'b0;
            seen   <= 1'b0;
            since  <= '0;
            lost   <= 1'b0;
        end else if (tick) begin
            previous <= phase_sync;
            if (!armed) begin
                primed <= 1'b0;
                seen   <= 1'b0;
                since  <= '0;
                lost   <= 1'b0;
            end else if (!primed) begin
                primed <= priming == 2'd3;
                seen   <= 1'b0;
                since  <= '0;
            end else if (phase_sync != previous) begin
                seen  <= 1'b1;
                since <= '0;
            end else begin
                if (since != 5'd31) since <= since + 5'd1;
                if (since == limit) lost <= 1'b1;
            end
        end
    end

    // echo of the sequencer's ping, which tells it whether the ring runs
    sync_bit echo_s (.clk(cnt_clk), .rst_n(rst_n), .d(ring_ping), .q(ring_pong));

endmodule
