`timescale 1s/1fs

module step_tb #(
    parameter int  BAND = 6,
    parameter int  RATIO_M1 = 15,
    parameter real PUMP_ON_S = -1.0,
    parameter real T_STOP_S = 10.0e-6,
    parameter real CRYSTAL_OFF_S = -1.0,
    parameter bit  LIMIT = 1'b0,
    parameter bit  BOOST = 1'b0
);

    logic       boost = BOOST;
    logic       reg_en = 1'b1;
    logic       preset = 1'b0;
    logic       pump_en = 1'b0;
    logic       pump_limit = LIMIT;
    logic [2:0] band = 3'(BAND);
    logic [3:0] ratio = 4'(RATIO_M1);
    logic       sel_pll = 1'b0;
    logic       gate = 1'b0;
    logic       crystal_on = 1'b1;
    logic       ref_block = 1'b0;
    logic       clk_ref, fb_clk, cnt_clk, near, clk_fabric;
    real        vctrl, phase_error_s;

    pll_model plant (.*);

    // pump enabled at a chosen time, never with a negative one
    initial begin
        if (PUMP_ON_S >= 0.0) begin
            #(PUMP_ON_S) pump_en = 1'b1;
            $display("pump %.15e", $realtime);
        end
    end

    // crystal removed at a chosen time
    initial begin
        if (CRYSTAL_OFF_S >= 0.0) begin
            #(CRYSTAL_OFF_S) crystal_on = 1'b0;
            $display("crystal off %.15e", $realtime);
        end
    end

    always @(posedge clk_ref) $display("ref %.15e %0d", $realtime, near);
    always @(posedge fb_clk) $display("fb %.15e %.9f", $realtime, vctrl);

    initial begin
        #(T_STOP_S);
        $finish;
    end

endmodule
