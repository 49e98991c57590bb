`timescale 1ns/1ps

module ctrl_registers #(
    parameter int DETUNE_TIMEOUT = 8192,
    parameter int REF_WATCH      = 64
) (
    input  logic       reg_clk,
    input  logic       por_n,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic [3:0] ratio_value,
    output logic       ratio_toggle,
    output logic [1:0] release_sel,
    output logic       hold_bypass,
    output logic       override_en,
    output logic [2:0] override_band,

    input  logic       boost_count,
    input  logic       ref_pong,
    output logic       ref_ping,
    output logic       xo_fail,

    input  logic [2:0] state,
    input  logic       locked,
    input  logic       ref_lost,
    input  logic       cal_fail,
    input  logic [2:0] band
);

    localparam logic [2:0] RELEASE = 3'd1;
    localparam logic [2:0] BYPASS  = 3'd7;

    localparam int TIMEOUT_WIDTH = $clog2(DETUNE_TIMEOUT + 1);
    localparam int WATCH_WIDTH   = $clog2(REF_WATCH + 1);

    logic                     rst_meta;
    logic                     rst_n;
    logic                     boost_sync;
    logic                     pong_sync;
    logic                     pong_seen;
    logic [2:0]               state_sync;
    logic                     locked_sync;
    logic                     ref_lost_sync;
    logic                     cal_fail_sync;
    logic [2:0]               band_sync;
    logic [TIMEOUT_WIDTH-1:0] detune_count;
    logic [WATCH_WIDTH-1:0]   watch_count;

    // reset synchroniser
    always_ff @(posedge reg_clk or negedge por_n) begin
        if (!por_n) begin
            rst_meta <= 1'b0;
            rst_n    <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_n    <= rst_meta;
        end
    end

    // status from the other clock domains
    sync_bit boost_s (.clk(reg_clk), .rst_n(rst_n), .d(boost_count), .q(boost_sync));
    sync_bit pong_s (.clk(reg_clk), .rst_n(rst_n), .d(ref_pong), .q(pong_sync));
    sync_bit locked_s (.clk(reg_clk), .rst_n(rst_n), .d(locked), .q(locked_sync));
    sync_bit lost_s (.clk(reg_clk), .rst_n(rst_n), .d(ref_lost), .q(ref_lost_sync));
    sync_bit fail_s (.clk(reg_clk), .rst_n(rst_n), .d(cal_fail), .q(cal_fail_sync));

    for (genvar i = 0; i < 3; i++) begin : status_bits
        sync_bit state_s (.clk(reg_clk), .rst_n(rst_n), .d(state[i]), .q(state_sync[i]));
        sync_bit band_s (.clk(reg_clk), .rst_n(rst_n), .d(band[i]), .q(band_sync[i]));
    end

    // writes
    always_ff @(posedge reg_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_value   <= 4'd15;
            ratio_toggle  <= 1'b0;
            release_sel   <= 2'd3;
            hold_bypass   <= 1'b0;
            override_en   <= 1'b0;
            override_band <= 3'd0;
        end else if (reg_write) begin
            case (reg_addr)
                3'd0: begin
                    ratio_value  <= reg_wdata[3:0];
                    ratio_toggle <= !ratio_toggle;
                end
                3'd1: release_sel <= reg_wdata[1:0];
                3'd2: begin
                    hold_bypass <= reg_wdata[0];
                    override_en <= reg_wdata[1];
                end
                3'd3: override_band <= reg_wdata[2:0];
                default: ;
            endcase
        end
    end

    // reads
    always_ff @(posedge reg_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                3'd0:    reg_rdata <= {4'd0, ratio_value};
                3'd1:    reg_rdata <= {6'd0, release_sel};
                3'd2:    reg_rdata <= {6'd0, override_en, hold_bypass};
                3'd3:    reg_rdata <= {5'd0, override_band};
                3'd4:    reg_rdata <= {1'b0, xo_fail, cal_fail_sync, ref_lost_sync, locked_sync, state_sync};
                3'd5:    reg_rdata <= {5'd0, band_sync};
                default: reg_rdata <= '0;
            endcase
        end
    end

    // reference handshake, answered by the clk_ref domain
    always_ff @(posedge reg_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_ping  <= 1'b0;
            pong_seen <= 1'b0;
        end else begin
            pong_seen <= pong_sync;
            if (pong_sync == ref_ping) begin
                ref_ping <= !ref_ping;
            end
        end
    end

    // detune timeout and the reference watchdog, after release and while cal_fail has parked the
    // ring, whose monitor is then off
    always_ff @(posedge reg_clk or negedge rst_n) begin
        if (!rst_n) begin
            detune_count <= '0;
            watch_count  <= '0;
            xo_fail      <= 1'b0;
        end else begin
            if (boost_sync && !xo_fail) begin
                if (detune_count == TIMEOUT_WIDTH'(DETUNE_TIMEOUT - 1)) begin
                    xo_fail <= 1'b1;
                end
                detune_count <= detune_count + 1'b1;
            end

            if (!(state_sync == RELEASE || (cal_fail_sync && state_sync == BYPASS)) || pong_sync != pong_seen) begin
                watch_count <= '0;
            end else if (watch_count == WATCH_WIDTH'(REF_WATCH - 1)) begin
                xo_fail <= 1'b1;
            end else begin
                watch_count <= watch_count + 1'b1;
            end
        end
    end

endmodule
