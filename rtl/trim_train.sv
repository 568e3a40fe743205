// ==============================================================================
// trim_train.sv  binary search of the DTC trim on late
// ==============================================================================
`timescale 1ns/1ps

module trim_train (
    input  logic       refclk,
    input  logic       ref_reset_n,
    input  logic       run,
    input  logic       late,
    input  logic       override_enable,
    input  logic [4:0] override_value,
    output logic [4:0] trim,
    output logic       done,
    output logic       fail
);

    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam logic [4:0] TRIM_TOP   = 5'd31;
    localparam logic [1:0] WINDOW     = 2'd3;
    localparam logic [1:0] ATTEMPTS   = 2'd3;

    typedef enum logic [1:0] {IDLE, SEARCH, ABOVE, AT} step_t;

    // ------------------------------------------------------------------------
    // search reset from the ckdiv side
    // ------------------------------------------------------------------------
    // run is a ckdiv flop. Its fall resets the search at once, also with ref
    // stopped, and the search restarts from the MSB two ref edges after run
    // rises again.
    logic search_reset_n;

    reset_sync #(.FALLING(1'b0)) run_reset (
        .clock   (refclk),
        .rst_n   (run),
        .reset_n (search_reset_n)
    );

    // ------------------------------------------------------------------------
    // late retimed
    // ------------------------------------------------------------------------
    // The DTC launches late on the rising edge of ref, so it is taken on the
    // falling edge, half a period from its change whatever the skew between
    // the DTC's flip-flop and refclk. The decision then follows on the next
    // rising edge, and a judgement made on the 3rd edge of a window is the
    // one used on the 4th.
    logic late_seen;

    always_ff @(negedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) late_seen <= 1'b0;
        else              late_seen <= late;
    end

    // ------------------------------------------------------------------------
    // search
    // ------------------------------------------------------------------------
    step_t      step;
    logic [1:0] cycle;
    logic [2:0] bit_index;
    logic [1:0] attempt;
    logic [4:0] code;
    logic [4:0] found;
    logic [4:0] result;
    logic       decide;
    logic       last_bit;
    logic       begin_search;
    logic       check_failed;
    logic       retry;
    logic       give_up;
    logic       out_of_range;
    logic       restart;

    assign decide       = step != IDLE && cycle == WINDOW;
    assign last_bit     = bit_index == 3'd0;
    assign result       = {code[4:1], late_seen};
    assign begin_search = search_reset_n && step == IDLE && !done && !override_enable;
    assign check_failed = decide && ((step == ABOVE && late_seen) ||
                                     (step == AT && !late_seen && found != 5'd0));
    assign retry        = check_failed && attempt != ATTEMPTS - 2'd1;
    assign give_up      = check_failed && attempt == ATTEMPTS - 2'd1;
    assign out_of_range = decide && step == AT &&
                          ((found == TRIM_TOP && late_seen) || (found == 5'd0 && !late_seen));
    assign restart      = begin_search || retry;

    // Every window sets its trial code on its first edge and judges it on
    // its 4th. The five bits give the largest code that is still late, and
    // two more windows check that code + 1 is not late and that the code is.
    // A failed check repeats the search, at most three times in all.
    always_ff @(posedge refclk or negedge search_reset_n) begin
        if (!search_reset_n) begin
            step      <= IDLE;
            cycle     <= '0;
            bit_index <= 3'd4;
            attempt   <= '0;
            found     <= '0;
            done      <= 1'b0;
        end else if (step == IDLE && !done && override_enable) begin
            done <= 1'b1;
        end else if (restart) begin
            step      <= SEARCH;
            cycle     <= '0;
            bit_index <= 3'd4;
            if (retry)
                attempt <= attempt + 2'd1;
        end else if (step != IDLE) begin
            cycle <= cycle + 2'd1;
            if (give_up) begin
                step <= IDLE;
                done <= 1'b1;
            end else if (decide) begin
                case (step)
                    SEARCH: begin
                        bit_index <= bit_index - 3'd1;
                        if (last_bit) begin
                            found <= result;
                            if (result == TRIM_TOP) step <= AT;
                            else                    step <= ABOVE;
                        end
                    end
                    ABOVE:   step <= AT;
                    default: begin
                        step <= IDLE;
                        done <= 1'b1;
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // trim register
    // ------------------------------------------------------------------------
    // The code is reset only with the register block, so a search reset, or
    // no search at all, leaves it as it was.
    always_ff @(posedge refclk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            code <= TRIM_RESET;
            fail <= 1'b0;
        end else begin
            if (restart) begin
                code <= TRIM_RESET;
            end else if (decide && step == SEARCH && !last_bit) begin
                code[bit_index]        <= late_seen;
                code[bit_index - 3'd1] <= 1'b1;
            end else if (decide && step == SEARCH) begin
                code <= result == TRIM_TOP ? TRIM_TOP : result + 5'd1;
            end else if (decide && step == ABOVE) begin
                code <= found;
            end

            if (begin_search)
                fail <= 1'b0;
            else if (out_of_range || give_up)
                fail <= 1'b1;
        end
    end

    assign trim = override_enable ? override_value : code;

endmodule
