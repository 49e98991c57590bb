`timescale 1ns/1ps

// known answers for the loss-of-reference monitor: with spacing 1 a tick comes every 2 cycles of
// cnt_clk, so a ring at 16 cycles a reference period gives 8 ticks a period, a measured period of 8
// and a limit of 2 * 8 + 1 = 17 unchanged ticks (3 * 8 + 1 = 25 while ramp is high); the monitor's
// limit register holds the limit less one, and since the unchanged ticks after a change
module tb_ref_monitor;

    localparam real TREF = 62.5;
    localparam real CNT_16 = TREF / 16.0 / 2.0;

    logic       cnt_clk = 1'b0;
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       restart = 1'b0;
    logic       arm = 1'b0;
    logic       ramp = 1'b0;
    logic       ring_running = 1'b1;
    logic       ref_running = 1'b1;
    logic       ring_ping = 1'b0;
    logic [3:0] spacing = 4'd1;
    logic [4:0] first_limit = 5'd20;
    logic [3:0] edges = '0;
    logic [3:0] ref_phase = '0;
    logic       ring_pong;
    logic       lost;
    real        cnt_half = CNT_16;

    ref_monitor dut (
        .cnt_clk  (cnt_clk),
        .rst_n    (rst_n),
        .clear    (clear),
        .restart  (restart),
        .arm      (arm),
        .ramp     (ramp),
        .spacing  (spacing),
        .first_limit(first_limit),
        .ref_phase(ref_phase),
        .ring_ping(ring_ping),
        .ring_pong(ring_pong),
        .lost     (lost)
    );

    always #(cnt_half) if (ring_running) cnt_clk = !cnt_clk;
    always #(TREF / 2.0) if (ref_running) clk_ref = !clk_ref;

    real last_ref = 0.0;

    always @(posedge clk_ref) begin
        last_ref  = $realtime;
        edges     <= edges + 4'd1;
        ref_phase <= (edges + 4'd1) ^ ((edges + 4'd1) >> 1);
    end

    // ticks since the last reference edge
    int ticks = 0;
    int errors = 0;

    always @(posedge clk_ref) ticks = 0;
    always @(posedge cnt_clk) if (dut.tick === 1'b1) ticks++;

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    // stop the reference 5 ns after an edge and time the flag from the first missing edge
    task automatic stop_and_time(input string label, input real low, input real high, output real periods);
        @(posedge clk_ref);
        #5 ref_running = 1'b0;
        wait (lost === 1'b1);
        periods = ($realtime - (last_ref + TREF)) / TREF;
        require(periods >= low && periods <= high,
                $sformatf("%s: lost %0.2f periods after the first missing edge, expected %0.2f to %0.2f", label, periods, low, high));
        $display("%s: lost %0.2f periods after the first missing edge, %0d ticks after the last edge", label, periods, ticks);
    endtask

    task automatic restart_monitor();
        #7 restart = 1'b1;
        #40 restart = 1'b0;
    endtask

    real periods;

    initial begin
        #20 rst_n = 1'b1;

        // disarmed: a stopped reference is ignored
        #500 ref_running = 1'b0;
        #2000;
        require(lost === 1'b0, "lost while disarmed");

        // armed with the reference stopped: nothing measured, so first_limit (20) unchanged ticks
        // after the priming tick; at 8 ticks a period no false loss while the first period is measured
        arm = 1'b1;
        wait (lost === 1'b1 || $realtime > 4000.0);
        require(lost === 1'b1 && dut.since == 5'd20, $sformatf("lost %b with since %0d before a period was measured, expected 20", lost, dut.since));
        require(dut.measured === 1'b0, "a period measured with no reference");
        clear = 1'b1;
        #40 clear = 1'b0;
        ref_running = 1'b1;
        #3000;
        require(lost === 1'b0, "lost with the reference running");
        require(dut.period == 5'd8, $sformatf("measured period %0d ticks, expected 8", dut.period));
        require(dut.limit == 5'd16, $sformatf("limit %0d ticks, expected 17", dut.limit + 1));

        // 17 unchanged ticks after the tick that saw the last edge: 2.125 periods of ticks, from the
        // last edge's tick 3 to 6 cycles of synchroniser and tick after it
        stop_and_time("8 ticks a period", 1.15, 1.50, periods);
        require(dut.since == 5'd17, $sformatf("lost with since at %0d, expected 17", dut.since));
        #500;
        require(lost === 1'b1, "lost not held while the reference is missing");

        // a returning reference does not clear it; the clear does, with the ring stopped too, and
        // keeps the period
        ref_running = 1'b1;
        #3000 require(lost === 1'b1, "lost cleared without the clear or the restart");
        ring_running = 1'b0;
        #100 clear = 1'b1;
        #1 require(lost === 1'b0, "clear did not end lost with cnt_clk stopped");
        require(dut.measured === 1'b1 && dut.limit == 5'd16, "clear dropped the measured period");
        #40 clear = 1'b0;
        ring_running = 1'b1;

        // ring twice as fast as the spacing assumes: 16 ticks a period, limit 31 (the cap), no false
        // loss, and the flag 31 ticks after the last edge's tick (the ring speeds up in two steps,
        // 8 to 12 to 16 ticks, since an instant doubling is not a ring's)
        #1000 cnt_half = CNT_16 / 1.5;
        #1000 cnt_half = CNT_16 / 2.0;
        #5000 require(lost === 1'b0, "false loss at 16 ticks a period");
        require(dut.limit == 5'd30, $sformatf("limit %0d ticks at 16 a period, expected 31", dut.limit + 1));
        stop_and_time("16 ticks a period", 0.90, 1.10, periods);
        ref_running = 1'b1;
        restart_monitor();
        #100 require(lost === 1'b0, "the restart did not end lost");

        // ring at 4 ticks a period: limit 2 * 4 + 1 = 9
        cnt_half = CNT_16 * 2.0;
        #5000 require(lost === 1'b0, "false loss at 4 ticks a period");
        require(dut.limit == 5'd8, $sformatf("limit %0d ticks at 4 a period, expected 9", dut.limit + 1));
        stop_and_time("4 ticks a period", 1.25, 1.80, periods);
        ref_running = 1'b1;
        restart_monitor();
        cnt_half = CNT_16;
        #3000;

        // while the ring starts from rest: three periods, 25 ticks
        ramp = 1'b1;
        #1000 require(dut.limit == 5'd24, $sformatf("limit %0d ticks with ramp, expected 25", dut.limit + 1));
        stop_and_time("ramp, 8 ticks a period", 2.15, 2.50, periods);
        ramp = 1'b0;
        ref_running = 1'b1;
        restart_monitor();
        #3000;

        // the ring slowing to two thirds right after the loss, as a pump holding DN does
        @(posedge clk_ref);
        #5 ref_running = 1'b0;
        cnt_half = CNT_16 * 1.5;
        wait (lost === 1'b1);
        periods = ($realtime - (last_ref + TREF)) / TREF;
        require(periods >= 2.2 && periods <= 2.5, $sformatf("slowing ring: lost %0.2f periods after the first missing edge", periods));
        $display("slowing ring: lost %0.2f periods after the first missing edge", periods);
        cnt_half = CNT_16;
        ref_running = 1'b1;

        // a restart that stands while the reference stops: the monitor restarts once, primes on its
        // next three ticks and, keeping its measured period, flags 17 unchanged ticks later
        restart_monitor();
        #3000 require(lost === 1'b0, "false loss after the restart");
        @(posedge clk_ref);
        #5 restart = 1'b1;
        #1 ref_running = 1'b0;
        wait (lost === 1'b1 || $realtime - last_ref > 20.0 * TREF);
        periods = ($realtime - (last_ref + TREF)) / TREF;
        require(lost === 1'b1, "no loss with the restart request standing");
        require(dut.since == 5'd17 && dut.measured === 1'b1, $sformatf("lost with since at %0d after a restart, expected 17", dut.since));
        require(periods >= 1.4 && periods <= 1.9, $sformatf("standing restart: lost %0.2f periods after the first missing edge", periods));
        $display("standing restart: lost %0.2f periods after the first missing edge", periods);
        restart = 1'b0;
        ref_running = 1'b1;
        restart_monitor();

        // the first tick after a restart only primes: a restart that ends with the count at zero and a
        // ring at 16 ticks a period gives no loss (the reset value of the count is never judged)
        cnt_half = CNT_16 / 2.0;
        #2000;
        wait (ref_phase == 4'd0);
        #1 restart = 1'b1;
        #30 restart = 1'b0;
        #3000 require(lost === 1'b0, "false loss after a restart with the count at zero");

        // the echo answers a ping only while cnt_clk runs
        cnt_half = CNT_16;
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
