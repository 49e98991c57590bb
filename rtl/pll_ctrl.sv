`timescale 1ns/1ps

module pll_ctrl #(
    parameter int RELEASE_CYCLES      = 16,
    parameter int REGULATOR_CYCLES    = 16,
    parameter int SEARCH_COUNT_CYCLES = 8,
    parameter int LOCK_COUNT          = 32,
    parameter int CLOSE_TIMEOUT       = 256,
    parameter int DETUNE_TIMEOUT      = 8192,
    parameter int RELOCK_MISSES       = 8,
    parameter int RELEASE_SCALE       = 1,
    parameter int REF_WATCH           = 64
) (
    input  logic       por_n,
    input  logic       reg_clk,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       clk_ref,
    input  logic       fb_clk,
    input  logic       cnt_clk,
    input  logic       near,
    output logic [7:0] reg_rdata,
    output logic       boost,
    output logic       reg_en,
    output logic       preset,
    output logic       pump_en,
    output logic [2:0] band,
    output logic [3:0] ratio,
    output logic       sel_pll,
    output logic       gate,
    output logic       locked,
    output logic       ref_lost,
    output logic       cal_fail,
    output logic       xo_fail,
    output logic [2:0] state
);

    localparam logic [2:0] RELEASE = 3'd1;
    localparam logic [2:0] HOLD    = 3'd6;

    logic       boost_count;
    logic [1:0] release_sel;
    logic [1:0] release_sel_sync;
    logic       rst_meta;
    logic       rst_n;

    logic [3:0] ratio_value;
    logic       ratio_toggle;
    logic       hold_bypass;
    logic       override_en;
    logic [2:0] override_band;
    logic       ref_ping;
    logic       ref_pong;

    logic [3:0] ref_phase;
    logic       arm;
    logic       lost;
    logic       window;
    logic       count_run;
    logic [8:0] count;
    logic [2:0] sequence_state;
    logic       pump_on;
    logic       locked_on;
    logic       reg_on;
    logic       preset_on;
    logic [3:0] spacing;
    logic [4:0] first_limit;
    logic       monitor_clear;
    logic       monitor_restart;
    logic       ring_wake;
    logic       ramp;
    logic       ring_ping;
    logic       ring_pong;

    // release counter on the raw comparator output, reset by por_n alone
    for (genvar i = 0; i < 2; i++) begin : release_bits
        sync_bit #(.RESET(1'b1)) sel_s (.clk(clk_ref), .rst_n(por_n), .d(release_sel[i]), .q(release_sel_sync[i]));
    end

    xo_release #(
        .RELEASE_SCALE(RELEASE_SCALE)
    ) release_counter (
        .clk_comp (clk_ref),
        .por_n    (por_n),
        .count_sel(release_sel_sync),
        .boost    (boost_count)
    );

    assign boost = boost_count && !xo_fail;

    // the rest leaves reset two reference edges after release
    always_ff @(posedge clk_ref or negedge por_n) begin
        if (!por_n) begin
            rst_meta <= 1'b0;
            rst_n    <= 1'b0;
        end else begin
            rst_meta <= !boost_count;
            rst_n    <= rst_meta;
        end
    end

    ctrl_registers #(
        .DETUNE_TIMEOUT(DETUNE_TIMEOUT),
        .REF_WATCH     (REF_WATCH)
    ) registers (
        .reg_clk      (reg_clk),
        .por_n        (por_n),
        .reg_write    (reg_write),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .ratio_value  (ratio_value),
        .ratio_toggle (ratio_toggle),
        .release_sel  (release_sel),
        .hold_bypass  (hold_bypass),
        .override_en  (override_en),
        .override_band(override_band),
        .boost_count  (boost_count),
        .ref_pong     (ref_pong),
        .ref_ping     (ref_ping),
        .xo_fail      (xo_fail),
        .state        (state),
        .locked       (locked),
        .ref_lost     (ref_lost),
        .cal_fail     (cal_fail),
        .band         (band)
    );

    pll_sequencer #(
        .RELEASE_CYCLES     (RELEASE_CYCLES),
        .REGULATOR_CYCLES   (REGULATOR_CYCLES),
        .SEARCH_COUNT_CYCLES(SEARCH_COUNT_CYCLES),
        .LOCK_COUNT         (LOCK_COUNT),
        .CLOSE_TIMEOUT      (CLOSE_TIMEOUT),
        .RELOCK_MISSES      (RELOCK_MISSES)
    ) sequencer (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .near         (near),
        .lost         (lost),
        .ratio_value  (ratio_value),
        .ratio_toggle (ratio_toggle),
        .hold_bypass  (hold_bypass),
        .override_en  (override_en),
        .override_band(override_band),
        .count        (count),
        .ref_ping     (ref_ping),
        .ring_pong    (ring_pong),
        .ref_pong     (ref_pong),
        .ref_phase    (ref_phase),
        .ring_ping    (ring_ping),
        .spacing      (spacing),
        .first_limit  (first_limit),
        .monitor_clear(monitor_clear),
        .monitor_restart(monitor_restart),
        .ring_wake    (ring_wake),
        .ramp         (ramp),
        .arm          (arm),
        .window       (window),
        .count_run    (count_run),
        .state        (sequence_state),
        .reg_en       (reg_on),
        .gate         (gate),
        .preset       (preset_on),
        .pump_en      (pump_on),
        .sel_pll      (sel_pll),
        .locked       (locked_on),
        .cal_fail     (cal_fail),
        .band         (band),
        .ratio        (ratio)
    );

    band_counter counter (
        .cnt_clk  (cnt_clk),
        .count_run(count_run),
        .window   (window),
        .count    (count)
    );

    // fb_clk is not used, because the counter holds it while the control is preset
    ref_monitor monitor (
        .cnt_clk  (cnt_clk),
        .rst_n    (rst_n),
        .clear    (monitor_clear),
        .restart  (monitor_restart),
        .arm      (arm),
        .ramp     (ramp),
        .spacing  (spacing),
        .first_limit(first_limit),
        .ref_phase(ref_phase),
        .ring_ping(ring_ping),
        .ring_pong(ring_pong),
        .lost     (lost)
    );

    // a lost reference stops the pump at once, since the sequencer's clock is gone too; the preset
    // divider serves nothing then, and the ring only while the fabric runs from it, or while HOLD's
    // last cycles wake it so that the monitor can start again. A crystal that stops in RELEASE, where
    // the ring is off and the monitor has no clock, leaves the preset divider on until xo_fail
    assign ref_lost = lost;
    assign pump_en  = pump_on && !lost;
    assign locked   = locked_on && !lost;
    assign preset   = preset_on && !lost && !(xo_fail && sequence_state == RELEASE);
    assign reg_en   = reg_on && !(lost && !sel_pll && !ring_wake);
    assign state    = lost ? HOLD : sequence_state;

endmodule
