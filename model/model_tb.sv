`timescale 1s/1fs

module model_tb #(
    parameter int  RATIO_M1 = 15,
    parameter real T_STOP_S = 2.0e-3,
    parameter real LOCK_LIMIT_S = 100.0e-6,
    parameter real AFTER_LOCK_S = 2.0e-6,
    // one missing and one extra reference edge, at these times after lock (negative: none), and the
    // end of the run after lock when either is set
    parameter real MISSING_AFTER_S = -1.0,
    parameter real EXTRA_AFTER_S = -1.0,
    parameter real END_AFTER_S = 2.0e-6
);

    logic       por_n;
    logic       reg_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       crystal_on = 1'b1;
    logic       ref_block = 1'b0;

    logic [7:0] reg_rdata;
    logic       boost, reg_en, preset, pump_en, sel_pll, gate;
    logic       locked, ref_lost, cal_fail, xo_fail;
    logic [2:0] band, state;
    logic [3:0] ratio;
    logic       clk_ref, fb_clk, cnt_clk, near, clk_fabric;
    real        vctrl, phase_error_s;

    pll_ctrl ctrl (.*);

    // the detector's on-time limit is on in lock
    wire pump_limit = locked;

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

    localparam real T_REF = 1.0 / 16.0e6;
    localparam bit DISTURBED = (MISSING_AFTER_S >= 0.0) || (EXTRA_AFTER_S >= 0.0);

    always @(posedge locked) begin
        if (t_locked < 0.0 && t_release >= 0.0) begin
            t_locked = $realtime;
            $display("locked %.9e band %0d vctrl %.6f", t_locked, band, vctrl);
            #(AFTER_LOCK_S);
            $display("held band %0d vctrl %.6f phase_error %.6e locked %0d sel_pll %0d", band, vctrl,
                     phase_error_s, locked, sel_pll);
            if (!DISTURBED) $finish;
            #(END_AFTER_S - AFTER_LOCK_S);
            $display("end %.9e locked %0d sel_pll %0d state %0d", $realtime, locked, sel_pll, state);
            $finish;
        end
    end

    // a missing edge: the comparator's output held low from 5 ns before a rising edge to past its fall
    initial begin
        if (MISSING_AFTER_S >= 0.0) begin
            wait (t_locked >= 0.0);
            #(t_locked + MISSING_AFTER_S - $realtime);
            @(posedge clk_ref);
            #(T_REF - 5.0e-9) ref_block = 1'b1;
            $display("missing %.9e", $realtime + 5.0e-9);
            #(45.0e-9) ref_block = 1'b0;
        end
    end

    // an extra edge: a low glitch of 3 ns, 3 ns after a rising edge, once the detector has reset, so
    // that UP runs almost a whole reference period
    initial begin
        if (EXTRA_AFTER_S >= 0.0) begin
            wait (t_locked >= 0.0);
            #(t_locked + EXTRA_AFTER_S - $realtime);
            @(posedge clk_ref);
            #(3.0e-9) ref_block = 1'b1;
            #(3.0e-9) ref_block = 1'b0;
            $display("extra %.9e", $realtime);
        end
    end

    // the crystal's amplitude when the fabric switches to the ring, and every fabric edge from then on
    always @(posedge sel_pll) $display("switch %.9e amplitude %.6e", $realtime, plant.amplitude);
    always @(clk_fabric) if (DISTURBED && sel_pll === 1'b1) $display("fab %.15e %0d", $realtime, clk_fabric);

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
