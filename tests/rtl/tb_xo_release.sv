`timescale 1ns/1ps

module tb_xo_release;

    logic       clk_comp = 1'b0;
    logic       por_n;
    logic [1:0] count_sel = 2'd0;
    logic       boost;
    int         errors = 0;

    xo_release dut (.clk_comp(clk_comp), .por_n(por_n), .count_sel(count_sel), .boost(boost));

    task automatic pulse;
        #5 clk_comp = 1'b1;
        #5 clk_comp = 1'b0;
    endtask

    task automatic fail(input string what);
        $display("FAIL: %s", what);
        errors++;
    endtask

    // boost must hold through pulses - 1 and drop on exactly the last one
    task automatic check_release(input logic [1:0] sel, input int pulses);
        count_sel = sel;
        por_n = 1'b0;
        #10;
        if (boost !== 1'b1) fail($sformatf("sel %0d: boost not high in reset", sel));
        por_n = 1'b1;
        #10;
        if (boost !== 1'b1) fail($sformatf("sel %0d: boost not high after reset", sel));
        for (int i = 1; i < pulses; i++) begin
            pulse();
            if (boost !== 1'b1) begin
                fail($sformatf("sel %0d: boost fell after %0d pulses, expected %0d", sel, i, pulses));
                return;
            end
        end
        pulse();
        if (boost !== 1'b0) fail($sformatf("sel %0d: boost still %b after %0d pulses", sel, boost, pulses));
        for (int i = 0; i < 2000; i++) begin
            pulse();
            if (boost !== 1'b0) begin
                fail($sformatf("sel %0d: boost returned after release", sel));
                return;
            end
        end
    endtask

    // por_n starts unknown so its fall to 0 is an edge, as at power-up
    initial begin
        por_n = 1'b0;
        #1;
        if (boost !== 1'b1) fail("boost not high at power-on reset");
        check_release(2'd0, 128);
        check_release(2'd1, 256);
        check_release(2'd2, 512);
        check_release(2'd3, 1024);

        // reset mid-count restarts the full count
        count_sel = 2'd0;
        por_n = 1'b0; #10 por_n = 1'b1; #10;
        repeat (100) pulse();
        por_n = 1'b0; #10 por_n = 1'b1; #10;
        repeat (127) pulse();
        if (boost !== 1'b1) fail("count not restarted by por_n");
        pulse();
        if (boost !== 1'b0) fail("no release 128 pulses after a second reset");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
