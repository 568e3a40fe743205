// ==============================================================================
// reset_sync.sv  asynchronous assert, synchronous release
// ==============================================================================
`timescale 1ns/1ps

module reset_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clock,
    input  logic rst_n,
    output logic reset_n
);

    logic first;

    generate
        if (FALLING) begin : on_fall
            always_ff @(negedge clock or negedge rst_n) begin
                if (!rst_n) {reset_n, first} <= 2'b00;
                else        {reset_n, first} <= {first, 1'b1};
            end
        end else begin : on_rise
            always_ff @(posedge clock or negedge rst_n) begin
                if (!rst_n) {reset_n, first} <= 2'b00;
                else        {reset_n, first} <= {first, 1'b1};
            end
        end
    endgenerate

endmodule
