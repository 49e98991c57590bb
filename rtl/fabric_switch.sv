`timescale 1ns/1ps

module fabric_switch (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic open,
    input  logic locked,
    output logic gate,
    output logic sel_pll
);

    // sel_pll looks at the registered gate, so it follows gate by at least one cycle
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gate    <= 1'b0;
            sel_pll <= 1'b0;
        end else begin
            gate    <= open;
            sel_pll <= locked && gate;
        end
    end

endmodule
