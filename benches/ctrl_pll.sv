`timescale 1ns/1ps

module ctrl_pll #(
    parameter int RELEASE_SCALE    = 1,
    parameter int RELEASE_CYCLES   = 16,
    parameter int REGULATOR_CYCLES = 16,
    parameter int LOCK_COUNT       = 32
) (
    // por_n clk_ref near fb_clk cnt_clk band_p[2:0]
    input  logic [7:0]  pins_in,
    // boost reg_en preset pump_en band[2:0] ratio[3:0] sel_pll gate locked ref_lost
    output logic [14:0] pins_out
);

    logic       por_n, clk_ref, near, fb_clk, cnt_clk;
    logic [2:0] band_pins;

    assign {por_n, clk_ref, near, fb_clk, cnt_clk, band_pins} = pins_in;

    logic       boost, reg_en, preset, pump_en, sel_pll, gate, locked, ref_lost;
    logic [2:0] band;
    logic [3:0] ratio;

    assign pins_out = {boost, reg_en, preset, pump_en, band, ratio, sel_pll, gate, locked, ref_lost};

    // register writes after por_n: ratio 15, the band from the pins, band override on
    logic       reg_write;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [2:0] step;

    // driven on the falling edge, so they are steady at the rising edge that takes them
    always_ff @(negedge clk_ref or negedge por_n) begin
        if (!por_n) begin
            step      <= '0;
            reg_write <= 1'b0;
            reg_addr  <= '0;
            reg_wdata <= '0;
        end else begin
            if (step != 3'd7) step <= step + 3'd1;
            reg_write <= 1'b0;
            case (step)
                3'd2: {reg_write, reg_addr, reg_wdata} <= {1'b1, 3'd0, 8'd15};
                3'd3: {reg_write, reg_addr, reg_wdata} <= {1'b1, 3'd3, 5'd0, band_pins};
                3'd4: {reg_write, reg_addr, reg_wdata} <= {1'b1, 3'd2, 8'h02};
                default: ;
            endcase
        end
    end

    pll_ctrl #(
        .RELEASE_SCALE   (RELEASE_SCALE),
        .RELEASE_CYCLES  (RELEASE_CYCLES),
        .REGULATOR_CYCLES(REGULATOR_CYCLES),
        .LOCK_COUNT      (LOCK_COUNT)
    ) ctrl (
        .por_n    (por_n),
        .reg_clk  (clk_ref),
        .reg_write(reg_write),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .clk_ref  (clk_ref),
        .fb_clk   (fb_clk),
        .cnt_clk  (cnt_clk),
        .near     (near),
        .reg_rdata(),
        .boost    (boost),
        .reg_en   (reg_en),
        .preset   (preset),
        .pump_en  (pump_en),
        .band     (band),
        .ratio    (ratio),
        .sel_pll  (sel_pll),
        .gate     (gate),
        .locked   (locked),
        .ref_lost (ref_lost),
        .cal_fail (),
        .xo_fail  (),
        .state    ()
    );

endmodule
