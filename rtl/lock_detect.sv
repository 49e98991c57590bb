`timescale 1ns/1ps

module lock_detect #(
    parameter int LOCK_COUNT = 32
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic pump_en,
    input  logic near,
    output logic locked
);

    localparam int WIDTH = $clog2(LOCK_COUNT + 1);

    logic [WIDTH-1:0] count;

    // locked holds until pump_en falls, so a later missing near sample does not drop it
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!pump_en) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!locked) begin
            if (!near) begin
                count <= '0;
            end else if (count == WIDTH'(LOCK_COUNT - 1)) begin
                locked <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
