`timescale 1ns/1ps

module tb_lock_detect;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic pump_en = 1'b0;
    logic near = 1'b0;
    logic locked;
    logic locked_short;
    int   errors = 0;

    lock_detect dut (.clk_ref(clk_ref), .rst_n(rst_n), .pump_en(pump_en), .near(near), .locked(locked));

    lock_detect #(.LOCK_COUNT(5)) dut_short (
        .clk_ref(clk_ref), .rst_n(rst_n), .pump_en(pump_en), .near(near), .locked(locked_short)
    );

    // 62.5 ns reference
    always #31.25 clk_ref = ~clk_ref;

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        errors++;
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        if (locked !== 1'b0) fail("locked not low in reset");
        #100 rst_n = 1'b1;

        // held clear while the pump is off
        near = 1'b1;
        repeat (40) @(posedge clk_ref);
        #1;
        if (locked !== 1'b0) fail("locked with pump_en low");
        if (locked_short !== 1'b0) fail("short detector locked with pump_en low");

        // exactly 32 consecutive samples; near moves 10 ns after an edge, as from the PFD
        @(posedge clk_ref);
        #10 near = 1'b0;
        pump_en = 1'b1;
        @(posedge clk_ref);
        #10 near = 1'b1;
        for (int i = 1; i <= 32; i++) begin
            @(posedge clk_ref);
            #1;
            if (i < 32 && locked !== 1'b0) begin
                fail($sformatf("locked after %0d samples", i));
                break;
            end
            if (i == 32 && locked !== 1'b1) fail("not locked after 32 samples");
        end
        #9 near = 1'b0;

        // sticky after lock
        repeat (3) @(posedge clk_ref);
        #1;
        if (locked !== 1'b1) fail("lock dropped on a missing sample after lock");

        // pump_en clears it
        #10 pump_en = 1'b0;
        @(posedge clk_ref);
        #1;
        if (locked !== 1'b0) fail("lock not cleared by pump_en");
        if (locked_short !== 1'b0) fail("short detector not cleared by pump_en");

        // a missing sample at 31 restarts the count
        near = 1'b1;
        pump_en = 1'b1;
        repeat (31) begin
            @(posedge clk_ref);
            #1;
            if (locked !== 1'b0) fail("locked before the missing sample");
        end
        #10 near = 1'b0;
        @(posedge clk_ref);
        #10 near = 1'b1;
        repeat (31) begin
            @(posedge clk_ref);
            #1;
            if (locked !== 1'b0) begin
                fail("count not restarted by a missing sample");
                break;
            end
        end
        @(posedge clk_ref);
        #1;
        if (locked !== 1'b1) fail("not locked 32 samples after the restart");
        if (locked_short !== 1'b1) fail("short detector not locked");

        // parameter: 5 samples
        #10 pump_en = 1'b0;
        near = 1'b1;
        @(posedge clk_ref);
        #10 pump_en = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        if (locked_short !== 1'b0) fail("LOCK_COUNT 5 locked after 4 samples");
        @(posedge clk_ref);
        #1;
        if (locked_short !== 1'b1) fail("LOCK_COUNT 5 not locked after 5 samples");

        // reset in lock
        rst_n = 1'b0;
        #1;
        if (locked !== 1'b0 || locked_short !== 1'b0) fail("reset does not clear locked");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
