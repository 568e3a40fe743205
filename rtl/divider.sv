// ==============================================================================
// divider.sv  sequential restoring divider
// ==============================================================================
`timescale 1ns/1ps

module divider #(
    parameter int DIVIDEND_WIDTH = 34,
    parameter int DIVISOR_WIDTH  = 21,
    parameter int QUOTIENT_WIDTH = 14
) (
    input  logic                      ckdiv,
    input  logic                      reset_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic [QUOTIENT_WIDTH-1:0] quotient,
    output logic                      done
);

    localparam int SHIFTED_WIDTH = DIVISOR_WIDTH + QUOTIENT_WIDTH;
    localparam int WORK_WIDTH    = SHIFTED_WIDTH > DIVIDEND_WIDTH ? SHIFTED_WIDTH : DIVIDEND_WIDTH;

    logic [WORK_WIDTH-1:0] remainder;
    logic [WORK_WIDTH-1:0] shifted;
    logic [5:0]            bits_left;

    // The caller keeps dividend below divisor * 2^QUOTIENT_WIDTH.
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            shifted   <= '0;
            quotient  <= '0;
            bits_left <= '0;
            done      <= 1'b0;
        end else if (start) begin
            remainder <= WORK_WIDTH'(dividend);
            shifted   <= WORK_WIDTH'(divisor) << (QUOTIENT_WIDTH - 1);
            quotient  <= '0;
            bits_left <= 6'(QUOTIENT_WIDTH);
            done      <= 1'b0;
        end else if (bits_left != 6'd0) begin
            if (remainder >= shifted) begin
                remainder <= remainder - shifted;
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
            end else begin
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
            end
            shifted   <= shifted >> 1;
            bits_left <= bits_left - 6'd1;
            done      <= bits_left == 6'd1;
        end else begin
            done <= 1'b0;
        end
    end

endmodule
