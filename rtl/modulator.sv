// ==============================================================================
// modulator.sv  first-order delta-sigma fraction for the counter
// ==============================================================================
`timescale 1ns/1ps

module modulator (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        align,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    output logic [3:0]  n,
    output logic [15:0] acc
);

    logic [16:0] sum;
    logic        carry;

    assign sum = {1'b0, acc} + {1'b0, frac};

    // Only the carry is registered, so reset gives n = n_int with a plain
    // clear-to-zero flop. n is read by the counter only at reload.
    assign n = n_int + {3'b000, carry};

    // accumulator
    // align leaves the state one step past a zero residue: the edge that the
    // counter aligns to ref has residue 0, and the count it starts already
    // closes with residue F, so no step appears after a sync.
    always_ff @(negedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= '0;
            carry <= 1'b0;
        end else if (align) begin
            acc   <= frac;
            carry <= 1'b0;
        end else if (enable) begin
            acc   <= sum[15:0];
            carry <= sum[16];
        end
    end

endmodule
