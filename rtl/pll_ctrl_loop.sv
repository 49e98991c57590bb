`timescale 1ns/1ps

module pll_ctrl_loop #(
    parameter int PRESET_CYCLES = 2,
    parameter int LOCK_COUNT    = 32
) (
    input  logic       por_n,
    input  logic       clk_ref,
    input  logic       near,
    input  logic       fb_clk,
    input  logic [2:0] band_preset,
    input  logic [3:0] ratio_preset,
    output logic       boost,
    output logic       reg_en,
    output logic       preset,
    output logic       pump_en,
    output logic [2:0] band,
    output logic [3:0] ratio,
    output logic       sel_pll,
    output logic       gate,
    output logic       locked
);

    localparam int PRESET_WIDTH = $clog2(PRESET_CYCLES + 1);

    logic                    rst_meta;
    logic                    rst_n;
    logic [PRESET_WIDTH-1:0] preset_count;

    // reset synchroniser
    always_ff @(posedge clk_ref or negedge por_n) begin
        if (!por_n) begin
            rst_meta <= 1'b0;
            rst_n    <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_n    <= rst_meta;
        end
    end

    // crystal already running
    assign boost = 1'b0;

    // codes go straight through so the ring starts in its preset band before the first clk_ref edge
    assign band  = band_preset;
    assign ratio = ratio_preset;

    // regulator, preset, then pump
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reg_en       <= 1'b0;
            preset       <= 1'b0;
            pump_en      <= 1'b0;
            preset_count <= '0;
        end else begin
            reg_en <= 1'b1;
            if (!reg_en) begin
                preset <= 1'b1;
            end else if (preset) begin
                if (preset_count == PRESET_WIDTH'(PRESET_CYCLES - 1)) begin
                    preset  <= 1'b0;
                    pump_en <= 1'b1;
                end
                preset_count <= preset_count + 1'b1;
            end
        end
    end

    lock_detect #(
        .LOCK_COUNT(LOCK_COUNT)
    ) lock (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .pump_en(pump_en),
        .near   (near),
        .locked (locked)
    );

    fabric_switch fabric (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .open   (1'b1),
        .locked (locked),
        .gate   (gate),
        .sel_pll(sel_pll)
    );

endmodule
