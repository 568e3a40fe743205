// ==============================================================================
// dtc_code.sv  DTC code from the residue, error-feedback requantiser
// ==============================================================================
`timescale 1ns/1ps

module dtc_code (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [12:0] gain,
    input  logic [15:0] residue,
    output logic [6:0]  code
);

    // product and carried error, in 2^-22 LSB
    logic [29:0] sum;
    logic [21:0] error;

    assign sum = 30'(gain) * 30'(residue) + 30'(error);

    // requantise to 7 bits
    always_ff @(negedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            error <= '0;
            code  <= '0;
        end else if (enable) begin
            error <= sum[21:0];
            code  <= (sum[29:22] > 8'd127) ? 7'd127 : sum[28:22];
        end
    end

endmodule
