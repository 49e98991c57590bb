`timescale 1ns/1ps

module band_counter (
    input  logic       cnt_clk,
    input  logic       count_run,
    input  logic       window,
    output logic [8:0] count
);

    logic window_meta;
    logic window_sync;

    // count_run low clears the counter without a cnt_clk edge, so a stopped ring reads zero
    always_ff @(posedge cnt_clk or negedge count_run) begin
        if (!count_run) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            count       <= '0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            if (window_sync && count != 9'h1ff) begin
                count <= count + 9'd1;
            end
        end
    end

endmodule
