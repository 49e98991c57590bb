`timescale 1ns/1ps

module tb_ref_monitor;

    logic       cnt_clk = 1'b0;
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic       ref_running = 1'b1;
    logic [3:0] ratio = 4'd15;
    logic [3:0] edges = '0;
    logic [3:0] ref_phase = '0;
    logic       lost;
    real        cnt_half = 1.953125;

    ref_monitor dut (
        .cnt_clk  (cnt_clk),
        .rst_n    (rst_n),
        .arm      (arm),
        .ratio    (ratio),
        .ref_phase(ref_phase),
        .lost     (lost)
    );

    always #(cnt_half) cnt_clk = !cnt_clk;
    always #31.25 if (ref_running) clk_ref = !clk_ref;

    always @(posedge clk_ref) begin
        edges     <= edges + 4'd1;
        ref_phase <= (edges + 4'd1) ^ ((edges + 4'd1) >> 1);
    end

    // samples that can see the last reference edge: from the third cnt_clk edge after it
    int cnt_edges = 0;
    int samples = 0;
    int errors = 0;

    always @(posedge clk_ref) begin
        cnt_edges = 0;
        samples = 0;
    end

    always @(posedge cnt_clk) begin
        cnt_edges++;
        if (cnt_edges >= 3 && dut.tick) samples++;
    end

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    task automatic wait_ticks(input int n);
        repeat (n) begin
            @(posedge cnt_clk);
            while (dut.tick !== 1'b1) @(posedge cnt_clk);
        end
    endtask

    task automatic stop_and_count(input string label);
        @(posedge clk_ref);
        #5 ref_running = 1'b0;
        wait (lost === 1'b1);
        require(samples == 3, $sformatf("%s: lost after %0d samples, expected 3", label, samples));
    endtask

    initial begin
        #20 rst_n = 1'b1;

        // disarmed: a stopped reference is ignored
        #500 ref_running = 1'b0;
        #2000;
        require(lost === 1'b0, "lost while disarmed");
        ref_running = 1'b1;
        arm = 1'b1;
        #3000;
        require(lost === 1'b0, "lost with the reference running");

        // two unchanged samples after the last edge, at M = 16
        stop_and_count("M = 16");
        #500;
        require(lost === 1'b1, "lost not held while the reference is missing");

        // sixteen changed samples clear it
        ref_running = 1'b1;
        wait_ticks(15);
        #1 require(lost === 1'b1, "lost cleared before sixteen changed samples");
        wait_ticks(4);
        #1 require(lost === 1'b0, "lost not cleared after sixteen changed samples");

        // a ring at 0.55 of the target still sees every edge change, and so does one at 1.9 times
        cnt_half = 1.953125 / 0.55;
        #5000 require(lost === 1'b0, "false loss with a slow ring");
        cnt_half = 1.953125 / 1.9;
        #5000 require(lost === 1'b0, "false loss with a fast ring");
        cnt_half = 1.953125;

        // M = 12
        ratio = 4'd11;
        cnt_half = 1.953125 * 16.0 / 12.0;
        #3000 require(lost === 1'b0, "lost with the reference running at M = 12");
        stop_and_count("M = 12");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
