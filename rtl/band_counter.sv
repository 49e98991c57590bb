`timescale 1ns/1ps

module band_counter (
    input  logic       cnt_clk,
    input  logic       count_run,
    input  logic       window,
    output logic [8:0] count
);

    logic       window_meta;
    logic       window_sync;
    logic [2:0] low;
    logic [2:0] middle;
    logic [2:0] high;
    logic       carry_low;
    logic       carry_middle;
    logic       full;
    logic       step;

    // three-bit groups with registered carries, because a nine-bit carry chain does not close at
    // half the ring's frequency on the slow cells; the count settles two cycles after the window.
    // full is registered too: the upper groups reach 7 at least seven steps before low does.
    assign step  = window_sync && !(full && low == 3'd7);
    assign count = {high, middle, low};

    // count_run low clears the counter without a cnt_clk edge, so a stopped ring reads zero
    always_ff @(posedge cnt_clk or negedge count_run) begin
        if (!count_run) begin
            window_meta  <= 1'b0;
            window_sync  <= 1'b0;
            low          <= '0;
            middle       <= '0;
            high         <= '0;
            carry_low    <= 1'b0;
            carry_middle <= 1'b0;
            full         <= 1'b0;
        end else begin
            full         <= middle == 3'd7 && high == 3'd7;
            window_meta  <= window;
            window_sync  <= window_meta;
            carry_low    <= step && low == 3'd7;
            carry_middle <= carry_low && middle == 3'd7;
            if (step) begin
                low <= low + 3'd1;
            end
            if (carry_low) begin
                middle <= middle + 3'd1;
            end
            if (carry_middle) begin
                high <= high + 3'd1;
            end
        end
    end

endmodule
