`timescale 1ns/1ps

module tb_ctrl_pll;

    logic        por_n;
    logic        clk_ref = 1'b0;
    logic        near = 1'b0;
    logic        fb_clk = 1'b0;
    logic        cnt_clk = 1'b0;
    logic [2:0]  band_pins = 3'd6;
    logic [14:0] pins_out;

    // the loop run's build: release on the first pulse, one cycle of RELEASE, eight of REGULATOR
    localparam int RELEASE_CYCLES   = 1;
    localparam int REGULATOR_CYCLES = 8;

    ctrl_pll #(
        .RELEASE_SCALE   (1024),
        .RELEASE_CYCLES  (RELEASE_CYCLES),
        .REGULATOR_CYCLES(REGULATOR_CYCLES)
    ) dut (
        .pins_in ({por_n, clk_ref, near, fb_clk, cnt_clk, band_pins}),
        .pins_out(pins_out)
    );

    wire       boost   = pins_out[14];
    wire       reg_en  = pins_out[13];
    wire       preset  = pins_out[12];
    wire       pump_en = pins_out[11];
    wire [2:0] band    = pins_out[10:8];
    wire [3:0] ratio   = pins_out[7:4];
    wire       sel_pll = pins_out[3];
    wire       gate    = pins_out[2];
    wire       locked  = pins_out[1];
    wire       ref_lost = pins_out[0];

    always #31.25 clk_ref = !clk_ref;
    always #0.98 cnt_clk = !cnt_clk;

    // fb_clk follows the reference, falling 8 ns after it as the counter's output does
    always @(posedge clk_ref) begin
        #0.2 fb_clk = 1'b1;
        #8 fb_clk = 1'b0;
    end

    int errors = 0;
    int edge_count = 0;
    int reg_en_edge = -1, preset_rise = -1, preset_fall = -1, pump_edge = -1, lock_edge = -1, sel_edge = -1, release_edge = -1;

    always @(posedge clk_ref) if (por_n === 1'b1) edge_count++;

    always @(negedge boost) if (por_n === 1'b1) release_edge = edge_count;
    always @(posedge reg_en) reg_en_edge = edge_count;
    always @(posedge preset) if (por_n === 1'b1) preset_rise = edge_count;
    always @(negedge preset) if (por_n === 1'b1) preset_fall = edge_count;
    always @(posedge pump_en) pump_edge = edge_count;
    always @(posedge locked) lock_edge = edge_count;
    always @(posedge sel_pll) sel_edge = edge_count;

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    // outputs known and consistent on every edge after reset
    always @(negedge clk_ref) begin
        if (por_n === 1'b0 || por_n === 1'b1) begin
            require(!$isunknown(pins_out), "unknown output");
            require(!(preset && pump_en), "preset and pump together");
            require(!(boost && (reg_en || gate)), "boost with the regulator or gate");
            require(!sel_pll || locked, "sel_pll without lock");
            require(!ref_lost, "ref_lost with the reference running");
        end
    end

    initial begin
        por_n = 1'bx;
        #1 por_n = 1'b0;
        #200;
        require(boost === 1'b1 && !reg_en && !gate && !preset && !pump_en && !sel_pll, "reset values");
        #13 por_n = 1'b1;

        // near from the edge after the pump starts
        wait (pump_en === 1'b1);
        @(negedge clk_ref) near = 1'b1;
        wait (sel_pll === 1'b1);
        repeat (20) @(posedge clk_ref);

        $display("release %0d, preset on %0d, reg_en %0d, preset off %0d, pump %0d, locked %0d, sel_pll %0d",
                 release_edge, preset_rise, reg_en_edge, preset_fall, pump_edge, lock_edge, sel_edge);
        // two edges of reset synchroniser, one of DETUNE, then RELEASE
        require(release_edge == 1, "release not on the first pulse");
        require(preset_rise == release_edge + 3, "preset not on from RELEASE");
        require(reg_en_edge == release_edge + 3 + RELEASE_CYCLES, "regulator not on after RELEASE");
        require(preset_fall == pump_edge, "preset off and pump on not on the same edge");
        require(pump_edge - reg_en_edge == REGULATOR_CYCLES + 1, "preset not held for REGULATOR and the skipped SEARCH");
        require(lock_edge == pump_edge + 32, "lock not on the 32nd near sample");
        require(sel_edge == lock_edge, "sel_pll not with lock");
        require(band == 3'd6 && ratio == 4'd15, "band override or ratio wrong");
        require(gate && reg_en && locked && pump_en && !boost, "outputs in lock");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
