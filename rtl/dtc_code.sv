// ==============================================================================
// dtc_code.sv  DTC code from the residue, error-feedback requantiser
// ==============================================================================
`timescale 1ns/1ps

module dtc_code (
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        align,
    input  logic [1:0]  dither,
    input  logic [12:0] gain,
    input  logic [15:0] residue,
    output logic [6:0]  code
);

    // product and carried error, in 2^-22 LSB
    logic [29:0] sum;
    logic [21:0] error;
    logic [6:0]  quantised;
    logic [7:0]  dithered;

    assign sum       = 30'(gain) * 30'(residue) + 30'(error);
    assign quantised = (sum[29:22] > 8'd127) ? 7'd127 : sum[28:22];

    // The dither is added in whole LSB after the requantiser, so the carried
    // error and its shaping stay those of the plain code.
    assign dithered = {1'b0, quantised} + {6'd0, dither};

    // requantise to 7 bits
    always_ff @(negedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            error <= '0;
            code  <= '0;
        end else if (align) begin
            error <= '0;
            code  <= '0;
        end else if (enable) begin
            error <= sum[21:0];
            code  <= dithered > 8'd127 ? 7'd127 : dithered[6:0];
        end
    end

endmodule
