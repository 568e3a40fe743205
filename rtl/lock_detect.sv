// ==============================================================================
// lock_detect.sv  lock from ref and ckdiv counts and wide
// ==============================================================================
`timescale 1ns/1ps

module lock_detect (
    input  logic       ckdiv,
    input  logic       reset_n,
    input  logic       restart,
    input  logic [3:0] ref_edges,
    input  logic       wide,
    output logic       locked,
    output logic       settled
);

    localparam logic [7:0] LOCK_RUN   = 8'd128;
    localparam logic [7:0] SETTLE_RUN = 8'd16;

    logic [7:0] run;
    logic       clean;

    // exactly one ref edge in this ckdiv cycle and no wide
    assign clean = ref_edges == 4'd1 && !wide;

    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            run     <= '0;
            locked  <= 1'b0;
            settled <= 1'b0;
        end else if (restart || !clean) begin
            run     <= '0;
            locked  <= 1'b0;
            settled <= 1'b0;
        end else if (run != LOCK_RUN) begin
            run     <= run + 8'd1;
            locked  <= run == LOCK_RUN - 8'd1;
            settled <= run >= SETTLE_RUN - 8'd1;
        end
    end

endmodule
