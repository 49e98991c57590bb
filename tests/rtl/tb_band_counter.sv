`timescale 1ns/1ps

module tb_band_counter;

    logic       cnt_clk = 1'b0;
    logic       count_run = 1'b0;
    logic       window = 1'b0;
    logic [8:0] count;
    logic       running = 1'b1;
    int         errors = 0;
    int         edge_counts[] = '{1, 7, 8, 9, 15, 16, 63, 64, 65, 127, 128, 447, 448, 449, 503, 504,
                                   510, 511, 512, 600};

    band_counter dut (.cnt_clk(cnt_clk), .count_run(count_run), .window(window), .count(count));

    // 256 MHz, the counter clock of a 512 MHz ring
    always #1.953125 if (running) cnt_clk = !cnt_clk;

    task automatic require(input bit ok, input string message);
        if (!ok) begin
            errors++;
            $display("FAIL: %s at %0.1f ns", message, $realtime);
        end
    endtask

    task automatic trial(input real window_ns, input int expected);
        count_run = 1'b0;
        #10 count_run = 1'b1;
        #20 window = 1'b1;
        #(window_ns) window = 1'b0;
        #100;
        require(count >= expected - 1 && count <= expected + 1,
                $sformatf("count %0d over %0.1f ns, expected %0d", count, window_ns, expected));
    endtask

    // a window that spans exactly edges cycles of cnt_clk, read once the carries have settled
    task automatic exact(input int edges, input int expected);
        count_run = 1'b0;
        #10 count_run = 1'b1;
        @(posedge cnt_clk) #1 window = 1'b1;
        repeat (edges) @(posedge cnt_clk);
        #1 window = 1'b0;
        repeat (4) @(posedge cnt_clk);
        #1 require(count == 9'(expected),
                   $sformatf("count %0d over %0d edges, expected %0d", count, edges, expected));
    endtask

    initial begin
        #1 count_run = 1'b0;
        trial(500.0, 128);
        trial(250.0, 64);

        // every carry between the three-bit groups, and the last counts before saturation
        foreach (edge_counts[k]) begin
            exact(edge_counts[k], edge_counts[k] > 511 ? 511 : edge_counts[k]);
        end

        // saturates instead of wrapping
        trial(2100.0, 511);
        require(count == 9'd511, "count not saturated");

        // count_run clears with the clock stopped
        running = 1'b0;
        count_run = 1'b0;
        #5 require(count == 9'd0, "count not cleared without a clock");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
