// ==============================================================================
// bus_crossing.sv  toggle handshake for a multi-bit word
// ==============================================================================
`timescale 1ns/1ps

module bus_crossing #(
    parameter int               WIDTH               = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE         = '0,
    parameter bit               SOURCE_FALLING      = 1'b0,
    parameter bit               DESTINATION_FALLING = 1'b0
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             launch,
    output logic             busy,

    input  logic             destination_clock,
    input  logic             destination_reset_n,
    output logic [WIDTH-1:0] destination_data
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;

    assign busy = request != acknowledge_seen;

    synchroniser #(.FALLING(DESTINATION_FALLING)) request_sync (
        .clock    (destination_clock),
        .reset_n  (destination_reset_n),
        .data_in  (request),
        .data_out (request_seen)
    );

    synchroniser #(.FALLING(SOURCE_FALLING)) acknowledge_sync (
        .clock    (source_clock),
        .reset_n  (source_reset_n),
        .data_in  (acknowledge),
        .data_out (acknowledge_seen)
    );

    // ------------------------------------------------------------------------
    // source side
    // ------------------------------------------------------------------------
    // held stays still from the request toggle until the acknowledge returns,
    // so the destination never captures a changing word.
    generate
        if (SOURCE_FALLING) begin : source_fall
            always_ff @(negedge source_clock or negedge source_reset_n) begin
                if (!source_reset_n) begin
                    held    <= RESET_VALUE;
                    request <= 1'b0;
                end else if (launch && !busy) begin
                    held    <= source_data;
                    request <= !request;
                end
            end
        end else begin : source_rise
            always_ff @(posedge source_clock or negedge source_reset_n) begin
                if (!source_reset_n) begin
                    held    <= RESET_VALUE;
                    request <= 1'b0;
                end else if (launch && !busy) begin
                    held    <= source_data;
                    request <= !request;
                end
            end
        end
    endgenerate

    // ------------------------------------------------------------------------
    // destination side
    // ------------------------------------------------------------------------
    generate
        if (DESTINATION_FALLING) begin : destination_fall
            always_ff @(negedge destination_clock or negedge destination_reset_n) begin
                if (!destination_reset_n) begin
                    destination_data <= RESET_VALUE;
                    acknowledge      <= 1'b0;
                end else if (request_seen != acknowledge) begin
                    destination_data <= held;
                    acknowledge      <= request_seen;
                end
            end
        end else begin : destination_rise
            always_ff @(posedge destination_clock or negedge destination_reset_n) begin
                if (!destination_reset_n) begin
                    destination_data <= RESET_VALUE;
                    acknowledge      <= 1'b0;
                end else if (request_seen != acknowledge) begin
                    destination_data <= held;
                    acknowledge      <= request_seen;
                end
            end
        end
    endgenerate

endmodule
