// ==============================================================================
// synchroniser.sv  two-flop synchroniser
// ==============================================================================
`timescale 1ns/1ps

module synchroniser #(
    parameter int WIDTH   = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data_in,
    output logic [WIDTH-1:0] data_out
);

    logic [WIDTH-1:0] first;

    generate
        if (FALLING) begin : on_fall
            always_ff @(negedge clock or negedge reset_n) begin
                if (!reset_n) begin
                    first    <= '0;
                    data_out <= '0;
                end else begin
                    first    <= data_in;
                    data_out <= first;
                end
            end
        end else begin : on_rise
            always_ff @(posedge clock or negedge reset_n) begin
                if (!reset_n) begin
                    first    <= '0;
                    data_out <= '0;
                end else begin
                    first    <= data_in;
                    data_out <= first;
                end
            end
        end
    endgenerate

endmodule
