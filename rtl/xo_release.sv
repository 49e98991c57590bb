`timescale 1ns/1ps

module xo_release #(
    parameter int RELEASE_SCALE = 1
) (
    input  logic       clk_comp,
    input  logic       por_n,
    input  logic [1:0] count_sel,
    output logic       boost
);

    // 128 << count_sel pulses, divided by RELEASE_SCALE in a simulation-only build
    function automatic logic [10:0] pulses(input int base);
        return (base / RELEASE_SCALE > 0) ? 11'(base / RELEASE_SCALE) : 11'd1;
    endfunction

    logic [10:0] count;
    logic [10:0] target;

    always_comb begin
        case (count_sel)
            2'd0:    target = pulses(128);
            2'd1:    target = pulses(256);
            2'd2:    target = pulses(512);
            default: target = pulses(1024);
        endcase
    end

    always_ff @(posedge clk_comp or negedge por_n) begin
        if (!por_n) begin
            count <= '0;
            boost <= 1'b1;
        end else if (boost) begin
            if (count == target - 11'd1) begin
                boost <= 1'b0;
            end
            count <= count + 11'd1;
        end
    end

endmodule
