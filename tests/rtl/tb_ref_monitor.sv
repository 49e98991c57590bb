`timescale 1ns/1ps

module tb_ref_monitor;

    logic       cnt_clk = 1'b0;
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       arm = 1'b0;
    logic       ring_running = 1'b1;
    logic       ref_running = 1'b1;
    logic       ring_ping = 1'b0;
    logic [3:0] spacing = 4'd7;
    logic [3:0] edges = '0;
    logic [3:0] ref_phase = '0;
    logic       ring_pong;
    logic       lost;
    real        cnt_half = 1.953125;

    ref_monitor dut (
        .cnt_clk  (cnt_clk),
        .rst_n    (rst_n),
        .clear    (clear),
        .arm      (arm),
        .spacing  (spacing),
        .ref_phase(ref_phase),
        .ring_ping(ring_ping),
        .ring_pong(ring_pong),
        .lost     (lost)
    );

    always #(cnt_half) if (ring_running) cnt_clk = !cnt_clk;
    always #31.25 if (ref_running) clk_ref = !clk_ref;

    real last_ref = 0.0;

    always @(posedge clk_ref) begin
        last_ref  = $realtime;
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

    // spacing 7 gives a sample every 16 cycles of cnt_clk
    real last_tick = -1.0;
    real tick_gap = 0.0;

    always @(posedge cnt_clk) begin
        if (dut.tick === 1'b1) begin
            if (last_tick >= 0.0) tick_gap = $realtime - last_tick;
            last_tick = $realtime;
        end
    end

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    task automatic stop_and_count(input string label, input real limit_periods);
        real periods;
        @(posedge clk_ref);
        #5 ref_running = 1'b0;
        wait (lost === 1'b1);
        periods = ($realtime - (last_ref + 62.5)) / 62.5;
        require(samples == 3, $sformatf("%s: lost after %0d samples, expected 3", label, samples));
        require(periods <= limit_periods, $sformatf("%s: lost %0.2f periods after the first missing edge", label, periods));
        $display("%s: lost %0.2f periods after the first missing edge", label, periods);
    endtask

    task automatic clear_monitor();
        #7 clear = 1'b1;
        #40 clear = 1'b0;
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
        require(tick_gap > 62.4 && tick_gap < 62.6, $sformatf("samples %0.2f ns apart with spacing 7", tick_gap));

        // two unchanged samples after the last edge
        stop_and_count("spacing 7", 3.0);
        #500;
        require(lost === 1'b1, "lost not held while the reference is missing");

        // a returning reference does not clear it; the clear does, with the ring stopped too
        ref_running = 1'b1;
        #3000 require(lost === 1'b1, "lost cleared without the clear");
        ring_running = 1'b0;
        #100 clear_monitor();
        #1 require(lost === 1'b0, "clear did not end lost with cnt_clk stopped");
        ring_running = 1'b1;

        // samples 0.6 and 1.5 reference periods apart see every edge change
        cnt_half = 1.953125 / 1.6;
        #5000 require(lost === 1'b0, "false loss with samples 0.6 periods apart");
        cnt_half = 1.953125 / 0.667;
        #5000 require(lost === 1'b0, "false loss with samples 1.5 periods apart");
        stop_and_count("samples 1.5 periods apart", 4.0);
        ref_running = 1'b1;
        clear_monitor();
        cnt_half = 1.953125;

        // spacing 5 with the ring at 12 cycles a period
        spacing = 4'd5;
        cnt_half = 1.953125 * 16.0 / 12.0;
        #3000 require(lost === 1'b0, "lost with the reference running at spacing 5");
        require(tick_gap > 62.4 && tick_gap < 62.6, $sformatf("samples %0.2f ns apart with spacing 5", tick_gap));
        stop_and_count("spacing 5", 3.0);

        // the echo answers a ping only while cnt_clk runs
        ring_ping = 1'b1;
        #30 require(ring_pong === 1'b1, "no echo with the ring running");
        ring_running = 1'b0;
        #10 ring_ping = 1'b0;
        #500 require(ring_pong === 1'b1, "echo with the ring stopped");
        ring_running = 1'b1;
        #30 require(ring_pong === 1'b0, "no echo after the ring restarted");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
