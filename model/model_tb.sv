`timescale 1s/1fs

module model_tb #(
    parameter int  RATIO_M1 = 15,
    parameter real T_STOP_S = 2.0e-3,
    parameter real LOCK_LIMIT_S = 100.0e-6,
    parameter real AFTER_LOCK_S = 2.0e-6
);

    logic       por_n;
    logic       reg_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       crystal_on = 1'b1;

    logic [7:0] reg_rdata;
    logic       boost, reg_en, preset, pump_en, sel_pll, gate;
    logic       locked, ref_lost, cal_fail, xo_fail;
    logic [2:0] band, state;
    logic [3:0] ratio;
    logic       clk_ref, fb_clk, cnt_clk, near, clk_fabric;
    real        vctrl, phase_error_s;

    pll_ctrl ctrl (.*);

    pll_model plant (.*);

    // register clock, 1 mhz
    always #(0.5e-6) reg_clk = ~reg_clk;

    // reset from an unknown level, so the asynchronous resets see a falling edge
    initial begin
        #(1.0e-9) por_n = 1'b0;
        #(2.0e-6) por_n = 1'b1;
        repeat (4) @(posedge reg_clk);
        @(negedge reg_clk);
        reg_addr  = 3'd0;
        reg_wdata = 8'(RATIO_M1);
        reg_write = 1'b1;
        @(negedge reg_clk);
        reg_write = 1'b0;
    end

    real t_release = -1.0;
    real t_locked  = -1.0;

    always @(negedge boost) begin
        if (por_n && !xo_fail && t_release < 0.0) begin
            t_release = $realtime;
            $display("release %.9e", t_release);
            #(LOCK_LIMIT_S);
            if (t_locked < 0.0) begin
                $display("timeout %.9e state %0d band %0d vctrl %.6f", $realtime, state, band, vctrl);
                $finish;
            end
        end
    end

    always @(state) $display("state %0d %.9e", state, $realtime);

    always @(posedge locked) begin
        if (t_locked < 0.0 && t_release >= 0.0) begin
            t_locked = $realtime;
            $display("locked %.9e band %0d vctrl %.6f", t_locked, band, vctrl);
            #(AFTER_LOCK_S);
            $display("held band %0d vctrl %.6f phase_error %.6e locked %0d sel_pll %0d", band, vctrl,
                     phase_error_s, locked, sel_pll);
            $finish;
        end
    end

    always @(posedge cal_fail) $display("cal_fail %.9e", $realtime);

    // nothing locks after a crystal failure
    always @(posedge xo_fail) begin
        $display("xo_fail %.9e", $realtime);
        $finish;
    end

    initial begin
        #(T_STOP_S);
        $display("timeout %.9e state %0d band %0d vctrl %.6f", $realtime, state, band, vctrl);
        $finish;
    end

endmodule
