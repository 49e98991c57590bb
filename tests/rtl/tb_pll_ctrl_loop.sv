`timescale 1ns/1ps

module tb_pll_ctrl_loop;

    logic       por_n;
    logic       clk_ref = 1'b0;
    logic       near = 1'b0;
    logic       fb_clk = 1'b0;
    logic [2:0] band_preset = 3'd5;
    logic [3:0] ratio_preset = 4'd15;
    logic       boost;
    logic       reg_en;
    logic       preset;
    logic       pump_en;
    logic [2:0] band;
    logic [3:0] ratio;
    logic       sel_pll;
    logic       gate;
    logic       locked;

    int errors = 0;
    int edge_count = 0;
    int reg_en_edge, gate_edge, preset_edge, preset_end_edge, pump_edge, locked_edge, sel_pll_edge;
    logic locked_before = 1'b0;
    logic gate_before = 1'b0;

    pll_ctrl_loop dut (
        .por_n(por_n), .clk_ref(clk_ref), .near(near), .fb_clk(fb_clk),
        .band_preset(band_preset), .ratio_preset(ratio_preset),
        .boost(boost), .reg_en(reg_en), .preset(preset), .pump_en(pump_en),
        .band(band), .ratio(ratio), .sel_pll(sel_pll), .gate(gate), .locked(locked)
    );

    always #31.25 clk_ref = ~clk_ref;
    always #1.953 fb_clk = ~fb_clk;

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        errors++;
    endtask

    task automatic clear_marks;
        edge_count = 0;
        reg_en_edge = 0;
        gate_edge = 0;
        preset_edge = 0;
        preset_end_edge = 0;
        pump_edge = 0;
        locked_edge = 0;
        sel_pll_edge = 0;
    endtask

    // edge marks and invariants, 1 ns after each reference edge
    // $isunknown is not used: Icarus 13 returns 1 for a concatenation of known bits
    always @(posedge clk_ref) begin
        locked_before = locked;
        gate_before   = gate;
        #1;
        if (por_n === 1'b1) begin
            edge_count++;
            if (reg_en && !reg_en_edge) reg_en_edge = edge_count;
            if (gate && !gate_edge) gate_edge = edge_count;
            if (preset && !preset_edge) preset_edge = edge_count;
            if (preset_edge && !preset && !preset_end_edge) preset_end_edge = edge_count;
            if (pump_en && !pump_edge) pump_edge = edge_count;
            if (locked && !locked_edge) locked_edge = edge_count;
            if (sel_pll && !sel_pll_edge) sel_pll_edge = edge_count;
        end
        if ((^{boost, reg_en, preset, pump_en, band, ratio, sel_pll, gate, locked}) === 1'bx)
            fail($sformatf("unknown output at %0t", $time));
        if (sel_pll && !(locked_before && gate_before))
            fail($sformatf("sel_pll high at %0t without locked and an open gate", $time));
        if (preset && pump_en) fail($sformatf("preset and pump_en both high at %0t", $time));
        if (boost !== 1'b0) fail($sformatf("boost high at %0t", $time));
        if (band !== band_preset || ratio !== ratio_preset)
            fail($sformatf("band %0d ratio %0d do not follow the presets at %0t", band, ratio, $time));
        if (locked && !pump_en) fail($sformatf("locked with pump_en low at %0t", $time));
    end

    task automatic check_reset_state(input string label);
        if ((^{boost, reg_en, preset, pump_en, band, ratio, sel_pll, gate, locked}) === 1'bx)
            fail({label, ": unknown output in reset"});
        if ({boost, reg_en, preset, pump_en, sel_pll, gate, locked} !== 7'b0)
            fail({label, ": outputs not low in reset"});
        if (band !== band_preset || ratio !== ratio_preset)
            fail({label, ": band and ratio do not follow the presets in reset"});
    endtask

    // near is driven 10 ns after each edge once pump_en is up, dropping at one chosen edge
    task automatic run_to_lock(input int drop_at);
        int pump_seen;
        pump_seen = 0;
        repeat (120) begin
            @(posedge clk_ref);
            #10;
            if (pump_en) pump_seen++;
            near = pump_en && (pump_seen != drop_at);
            if (sel_pll) break;
        end
    endtask

    initial begin
        clear_marks();
        por_n = 1'b0;
        #1 check_reset_state("power-on");
        #200;
        check_reset_state("power-on, clocked");

        // release between edges
        @(posedge clk_ref);
        #20 por_n = 1'b1;
        run_to_lock(0);

        // synchroniser takes edges 1 and 2; regulator, gate and preset on edge 3
        if (reg_en_edge != 3) fail($sformatf("reg_en on edge %0d, expected 3", reg_en_edge));
        if (gate_edge != 3) fail($sformatf("gate on edge %0d, expected 3", gate_edge));
        if (preset_edge != 3) fail($sformatf("preset on edge %0d, expected 3", preset_edge));
        if (preset_end_edge != 5) fail($sformatf("preset off on edge %0d, expected 5", preset_end_edge));
        if (pump_edge != 5) fail($sformatf("pump_en on edge %0d, expected 5", pump_edge));
        if (locked_edge != 5 + 32) fail($sformatf("locked on edge %0d, expected %0d", locked_edge, 5 + 32));
        if (sel_pll_edge != locked_edge + 1)
            fail($sformatf("sel_pll on edge %0d, expected %0d", sel_pll_edge, locked_edge + 1));
        if (!reg_en || !gate || !pump_en || preset)
            fail("sequence outputs not held after lock");

        // presets pass straight through
        #5 band_preset = 3'd2;
        ratio_preset = 4'd11;
        #1;
        if (band !== 3'd2 || ratio !== 4'd11) fail("band and ratio do not follow a preset change");

        // reset in lock clears everything at once
        #3 por_n = 1'b0;
        #1 check_reset_state("reset in lock");
        near = 1'b0;
        clear_marks();
        repeat (3) @(posedge clk_ref);
        check_reset_state("reset in lock, clocked");

        // a missing near sample at the 20th sample restarts the count
        @(posedge clk_ref);
        #20 por_n = 1'b1;
        run_to_lock(20);
        if (pump_edge != 5) fail($sformatf("restart: pump_en on edge %0d, expected 5", pump_edge));
        if (locked_edge != 5 + 20 + 32)
            fail($sformatf("restart: locked on edge %0d, expected %0d", locked_edge, 5 + 20 + 32));
        if (sel_pll_edge != locked_edge + 1)
            fail($sformatf("restart: sel_pll on edge %0d, expected %0d", sel_pll_edge, locked_edge + 1));

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
