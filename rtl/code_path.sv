// ==============================================================================
// code_path.sv  divisor, DTC code and residue history
// ==============================================================================
`timescale 1ns/1ps

module code_path (
    input  logic        ckdiv,
    input  logic        reset_n,
    input  logic        run,
    input  logic        align,
    input  logic        open,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [12:0] gain,
    input  logic        dither_enable,
    input  logic        bbq,

    output logic [3:0]  n,
    output logic [6:0]  code,
    output logic        edge_late,
    output logic [15:0] edge_residue,
    output logic [15:0] edge_previous
);

    localparam logic [3:0] N_OPEN = 4'd9;

    logic [3:0]         n_modulator;
    logic [15:0]        acc;
    logic [15:0]        lfsr;
    logic [15:0]        lfsr_next;
    logic [1:0]         dither;
    logic               bbq_sample;
    logic [15:0]        code_residue;
    logic [15:0]        fired_residue;

    assign n = open ? N_OPEN : n_modulator;

    // ------------------------------------------------------------------------
    // fraction and code
    // ------------------------------------------------------------------------
    modulator fraction (
        .ckdiv  (ckdiv),
        .rst_n  (reset_n),
        .enable (run),
        .align  (align),
        .n_int  (n_int),
        .frac   (frac),
        .n      (n_modulator),
        .acc    (acc)
    );

    // Both registers step on the same falling edge, so the code is taken from
    // the residue before the step, the residue of the count that the next
    // counter edge closes.
    dtc_code requantiser (
        .ckdiv   (ckdiv),
        .rst_n   (reset_n),
        .enable  (run),
        .align   (align),
        .dither  (dither),
        .gain    (gain),
        .residue (acc),
        .code    (code)
    );

    // ------------------------------------------------------------------------
    // training dither
    // ------------------------------------------------------------------------
    // x^16 + x^14 + x^13 + x^11 + 1, maximal length. The register steps 16
    // times a cycle, so successive dither words share no bits.
    function automatic logic [15:0] leap(input logic [15:0] value);
        logic [15:0] stepped;
        stepped = value;
        for (int shift = 0; shift < 16; shift++)
            stepped = {stepped[14:0], stepped[15] ^ stepped[13] ^ stepped[12] ^ stepped[10]};
        return stepped;
    endfunction

    assign lfsr_next = leap(lfsr);

    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n)
            lfsr <= 16'hACE1;
        else if (run)
            lfsr <= lfsr_next;
    end

    // 0, 1 or 2 LSB with chances 1/4, 1/2 and 1/4: a zero-mean dither of
    // +-1 LSB around a constant 1 LSB. The constant keeps the codes of small
    // residues off the clamp at 0, which would otherwise delay those edges on
    // average and bias the gain. It shifts every edge alike, so the loop
    // takes it as a phase offset of 1 LSB.
    assign dither = dither_enable ? {1'b0, lfsr[0]} + {1'b0, lfsr[1]} : 2'd0;

    // ------------------------------------------------------------------------
    // bbpd result paired with its edge
    // ------------------------------------------------------------------------
    // The bbpd settles a DTC delay after the reload edge, which can come
    // close to the falling edge, so q is taken on the next rising edge, one
    // DTC delay before the following fbdtc. This flop is the only rising-edge
    // flop of the domain, and its path to the falling-edge flops is a wire.
    always_ff @(posedge ckdiv or negedge reset_n) begin
        if (!reset_n) bbq_sample <= 1'b0;
        else          bbq_sample <= bbq;
    end

    // residue of the code register, of the edge that just fired, and of the
    // edge whose bbpd result is in bbq_sample
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            code_residue  <= '0;
            fired_residue <= '0;
            edge_residue  <= '0;
            edge_previous <= '0;
            edge_late     <= 1'b0;
        end else if (align) begin
            code_residue  <= '0;
            fired_residue <= '0;
            edge_residue  <= '0;
            edge_previous <= '0;
        end else if (run) begin
            code_residue  <= acc;
            fired_residue <= code_residue;
            edge_residue  <= fired_residue;
            edge_previous <= edge_residue;
            edge_late     <= bbq_sample;
        end
    end

endmodule
