`timescale 1ns/1ps

module tb_reset;

    logic       por_n;
    logic       reg_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd4;
    logic [7:0] reg_wdata = 8'd0;
    logic       clk_ref = 1'b0;
    logic       fb_clk = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       near = 1'b0;
    logic       running = 1'b0;

    logic [7:0] reg_rdata;
    logic       boost, reg_en, preset, pump_en, sel_pll, gate, locked, ref_lost, cal_fail, xo_fail;
    logic [2:0] band, state;
    logic [3:0] ratio;

    pll_ctrl dut (
        .por_n(por_n), .reg_clk(reg_clk), .reg_write(reg_write), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .clk_ref(clk_ref), .fb_clk(fb_clk), .cnt_clk(cnt_clk), .near(near),
        .reg_rdata(reg_rdata), .boost(boost), .reg_en(reg_en), .preset(preset), .pump_en(pump_en),
        .band(band), .ratio(ratio), .sel_pll(sel_pll), .gate(gate), .locked(locked),
        .ref_lost(ref_lost), .cal_fail(cal_fail), .xo_fail(xo_fail), .state(state)
    );

    // every output bit, in port order
    wire [33:0] outputs = {reg_rdata, boost, reg_en, preset, pump_en, band, ratio, sel_pll, gate,
                           locked, ref_lost, cal_fail, xo_fail, state};

    // clocks at unrelated rates, gated by running
    always #31.25 if (running) clk_ref = !clk_ref;
    always #121.9 if (running) reg_clk = !reg_clk;
    always #0.98 if (running) cnt_clk = !cnt_clk;
    always #31.7 if (running) fb_clk = !fb_clk;
    always @(posedge clk_ref) near <= $urandom_range(1);

    logic [33:0] seen_unknown = '0;
    int          checks = 0;
    int          wrong_values = 0;

    task automatic sample(input string phase);
        logic [33:0] bad;
        for (int i = 0; i < 34; i++) bad[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
        if (bad != '0 && (bad & ~seen_unknown) != '0) $display("unknown bits 0x%09h during %s at %0.1f ns", bad, phase, $realtime);
        seen_unknown |= bad;
        checks++;
    endtask

    task automatic watch(input string phase, input real duration);
        real start = $realtime;
        while ($realtime - start < duration) begin
            #3.7;
            sample(phase);
        end
    endtask

    task automatic expect_reset_values(input string phase);
        if (boost !== 1'b1 || reg_en !== 1'b0 || preset !== 1'b0 || pump_en !== 1'b0 || sel_pll !== 1'b0
            || gate !== 1'b0 || locked !== 1'b0 || ref_lost !== 1'b0 || cal_fail !== 1'b0 || xo_fail !== 1'b0
            || state !== 3'd0 || band !== 3'd4 || ratio !== 4'd15 || reg_rdata !== 8'd0) begin
            $display("wrong reset values during %s: 0x%09h", phase, outputs);
            wrong_values++;
        end
    endtask

    initial begin
        // power-up with the clocks stopped
        por_n = 1'bx;
        #5;
        por_n = 1'b0;
        #1;
        sample("reset, clocks stopped");
        expect_reset_values("reset, clocks stopped");
        watch("reset, clocks stopped", 500.0);

        // clocks running in reset
        running = 1'b1;
        watch("reset, clocks running", 3000.0);
        expect_reset_values("reset, clocks running");

        // release and the sequence on free-running clocks
        por_n = 1'b1;
        watch("running", 60000.0);

        // stop the clocks, then reset again
        running = 1'b0;
        watch("clocks stopped", 1000.0);
        por_n = 1'b0;
        #1;
        sample("second reset, clocks stopped");
        expect_reset_values("second reset, clocks stopped");
        watch("second reset, clocks stopped", 500.0);
        running = 1'b1;
        watch("second reset, clocks running", 3000.0);
        expect_reset_values("second reset, clocks running");

        $display("checks = %0d", checks);
        $display("reset_value_errors = %0d", wrong_values);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
