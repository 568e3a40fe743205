// ==============================================================================
// ref_monitor.sv  ref edges per ckdiv cycle, loss of reference
// ==============================================================================
`timescale 1ns/1ps

module ref_monitor (
    input  logic       refclk,
    input  logic       ref_reset_n,
    input  logic       ckdiv,
    input  logic       reset_n,
    output logic [3:0] ref_edges,
    output logic       ref_lost
);

    localparam logic [2:0] LOSS_CYCLES   = 3'd4;
    localparam logic [3:0] RETURN_EDGES  = 4'd4;

    logic [3:0] ref_count;
    logic [3:0] ref_count_next;
    logic [3:0] ref_gray;
    logic [3:0] gray_seen;
    logic [3:0] count_seen;
    logic [3:0] count_before;
    logic [2:0] quiet;
    logic [3:0] returned;
    logic       gap;

    // ------------------------------------------------------------------------
    // ref edge count, Gray coded
    // ------------------------------------------------------------------------
    assign ref_count_next = ref_count + 4'd1;

    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count_next;
            ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
        end
    end

    synchroniser #(.WIDTH(4), .FALLING(1'b1)) gray_sync (
        .clock    (ckdiv),
        .reset_n  (reset_n),
        .data_in  (ref_gray),
        .data_out (gray_seen)
    );

    assign count_seen = {gray_seen[3],
                         ^gray_seen[3:2],
                         ^gray_seen[3:1],
                         ^gray_seen[3:0]};

    // ------------------------------------------------------------------------
    // edges per ckdiv cycle
    // ------------------------------------------------------------------------
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            count_before <= '0;
            ref_edges    <= '0;
        end else begin
            count_before <= count_seen;
            ref_edges    <= count_seen - count_before;
        end
    end

    // ------------------------------------------------------------------------
    // loss and return
    // ------------------------------------------------------------------------
    // Loss is declared after four ckdiv cycles without a ref edge. The return
    // needs four ref edges with no such gap between them, because ckdiv can
    // run faster than ref while the loop is open.
    assign gap = ref_edges == 4'd0 && quiet == LOSS_CYCLES - 3'd1;

    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            quiet    <= '0;
            returned <= '0;
            ref_lost <= 1'b0;
        end else begin
            if (ref_edges != 4'd0)
                quiet <= '0;
            else if (quiet != LOSS_CYCLES)
                quiet <= quiet + 3'd1;

            if (gap) begin
                ref_lost <= 1'b1;
                returned <= '0;
            end else if (ref_lost) begin
                if (returned + ref_edges >= RETURN_EDGES) begin
                    ref_lost <= 1'b0;
                    returned <= '0;
                end else begin
                    returned <= returned + ref_edges;
                end
            end
        end
    end

endmodule
