`timescale 1ns/1ps

module tb_fabric_switch;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic open = 1'b0;
    logic locked = 1'b0;
    logic gate;
    logic sel_pll;
    logic gate_seen = 1'b0;
    logic locked_seen = 1'b0;
    int   errors = 0;

    fabric_switch dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .open(open), .locked(locked), .gate(gate), .sel_pll(sel_pll)
    );

    always #31.25 clk_ref = ~clk_ref;

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        errors++;
    endtask

    // sel_pll needs locked and the gate open at the edge before
    // $isunknown is not used: Icarus 13 returns 1 for a concatenation of known bits
    always @(posedge clk_ref) begin
        locked_seen = locked;
        gate_seen   = gate;
        #1;
        if (rst_n === 1'b1 && sel_pll === 1'b1 && !(locked_seen && gate_seen))
            fail($sformatf("sel_pll high at %0t without locked and an open gate", $time));
        if ((^{gate, sel_pll}) === 1'bx) fail($sformatf("unknown output at %0t: %b %b", $time, gate, sel_pll));
    end

    initial begin
        rst_n = 1'b0;
        #1;
        if (gate !== 1'b0 || sel_pll !== 1'b0) fail("outputs not low in reset");
        #100 rst_n = 1'b1;

        // locked alone does not select the ring
        @(negedge clk_ref) locked = 1'b1;
        repeat (4) @(posedge clk_ref);
        #2;
        if (gate !== 1'b0) fail("gate opened without a request");
        if (sel_pll !== 1'b0) fail("sel_pll high with the gate closed");

        // gate opens on the edge after the request
        @(negedge clk_ref) begin
            locked = 1'b0;
            open = 1'b1;
        end
        @(posedge clk_ref);
        #2;
        if (gate !== 1'b1) fail("gate not open one edge after the request");
        if (sel_pll !== 1'b0) fail("sel_pll high before locked");
        repeat (4) @(posedge clk_ref);
        #2;
        if (sel_pll !== 1'b0) fail("sel_pll high before locked");

        // then locked selects the ring one edge later
        @(negedge clk_ref) locked = 1'b1;
        @(posedge clk_ref);
        #2;
        if (sel_pll !== 1'b1) fail("sel_pll not high one edge after locked");

        // loss of lock returns to bypass
        @(negedge clk_ref) locked = 1'b0;
        @(posedge clk_ref);
        #2;
        if (sel_pll !== 1'b0) fail("sel_pll held after locked fell");

        // request and lock together: gate first, sel_pll one edge later
        rst_n = 1'b0;
        #1;
        if (gate !== 1'b0 || sel_pll !== 1'b0) fail("outputs not cleared by reset");
        @(negedge clk_ref) begin
            rst_n = 1'b1;
            open = 1'b1;
            locked = 1'b1;
        end
        @(posedge clk_ref);
        #2;
        if (gate !== 1'b1 || sel_pll !== 1'b0) fail("gate and sel_pll rose together");
        @(posedge clk_ref);
        #2;
        if (sel_pll !== 1'b1) fail("sel_pll not high after the gate opened in lock");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
