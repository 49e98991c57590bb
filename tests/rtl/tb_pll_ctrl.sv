`timescale 1ns/1ps

module tb_pll_ctrl;

    logic       por_n;
    logic       reg_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       clk_ref = 1'b0;
    logic       ref_running = 1'b0;

    logic [7:0] reg_rdata;
    logic       boost, reg_en, preset, pump_en, sel_pll, gate, locked, ref_lost, cal_fail, xo_fail;
    logic [2:0] band, state;
    logic [3:0] ratio;

    // a short detune timeout, so that a missing crystal shows within the test
    pll_ctrl #(.DETUNE_TIMEOUT(40)) dut (
        .por_n(por_n), .reg_clk(reg_clk), .reg_write(reg_write), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .clk_ref(clk_ref), .fb_clk(1'b0), .cnt_clk(1'b0), .near(1'b0),
        .reg_rdata(reg_rdata), .boost(boost), .reg_en(reg_en), .preset(preset), .pump_en(pump_en),
        .band(band), .ratio(ratio), .sel_pll(sel_pll), .gate(gate), .locked(locked),
        .ref_lost(ref_lost), .cal_fail(cal_fail), .xo_fail(xo_fail), .state(state)
    );

    always #121.95 reg_clk = !reg_clk;
    always #31.25 if (ref_running) clk_ref = !clk_ref;

    int errors = 0;

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge reg_clk);
        {reg_write, reg_addr, reg_wdata} = {1'b1, address, data};
        @(negedge reg_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge reg_clk);
        reg_addr = address;
        @(negedge reg_clk);
        data = reg_rdata;
    endtask

    logic [7:0] value;

    initial begin
        por_n = 1'bx;
        #1 por_n = 1'b0;
        #300;
        require(boost === 1'b1 && !reg_en && !gate && !preset && !pump_en && !sel_pll && !locked
                && !ref_lost && !cal_fail && !xo_fail && state == 3'd0 && ratio == 4'd15 && band == 3'd4,
                "reset values");
        por_n = 1'b1;
        repeat (3) @(posedge reg_clk);

        // reset values, then writes read back
        read_register(3'd0, value);
        require(value == 8'd15, $sformatf("ratio reads 0x%02h after reset", value));
        read_register(3'd1, value);
        require(value == 8'd3, $sformatf("release count reads 0x%02h after reset", value));
        write_register(3'd0, 8'hfb);
        write_register(3'd1, 8'h01);
        write_register(3'd2, 8'h03);
        write_register(3'd3, 8'h0d);
        read_register(3'd0, value);
        require(value == 8'h0b, $sformatf("ratio reads 0x%02h", value));
        read_register(3'd1, value);
        require(value == 8'h01, $sformatf("release count reads 0x%02h", value));
        read_register(3'd2, value);
        require(value == 8'h03, $sformatf("control reads 0x%02h", value));
        read_register(3'd3, value);
        require(value == 8'h05, $sformatf("band override reads 0x%02h", value));
        read_register(3'd6, value);
        require(value == 8'h00, "unused address reads non-zero");

        // ratio output follows the register only on entry to SEARCH
        require(ratio == 4'd15, "ratio output moved before SEARCH");

        // no crystal: the detune timeout sets xo_fail and drops the boost
        repeat (45) @(posedge reg_clk);
        require(xo_fail === 1'b1 && boost === 1'b0, "no xo_fail after the detune timeout");
        require(state == 3'd0 && !gate, "state or gate wrong after xo_fail");
        read_register(3'd4, value);
        require(value == 8'h40, $sformatf("status reads 0x%02h after xo_fail", value));
        read_register(3'd5, value);
        require(value == 8'h04, $sformatf("band reads 0x%02h", value));

        // a late crystal still releases, with 256 pulses after the write above
        ref_running = 1'b1;
        wait (state == 3'd1);
        require(dut.release_counter.count == 11'd256, $sformatf("release after %0d pulses", dut.release_counter.count));
        require(xo_fail === 1'b1, "xo_fail not kept");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
