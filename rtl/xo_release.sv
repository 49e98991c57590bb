`timescale 1ns/1ps

module xo_release (
    input  logic       clk_comp,
    input  logic       por_n,
    input  logic [1:0] count_sel,
    output logic       boost
);

    // 64 << count_sel pulses, ten bits so that 512 fits
    logic [9:0] count;
    logic [9:0] target;

    always_comb target = 10'd64 << count_sel;

    always_ff @(posedge clk_comp or negedge por_n) begin
        if (!por_n) begin
            count <= '0;
            boost <= 1'b1;
        end else if (boost) begin
            if (count == target - 10'd1) begin
                boost <= 1'b0;
            end
            count <= count + 10'd1;
        end
    end

endmodule
