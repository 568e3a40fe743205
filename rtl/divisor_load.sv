// ==============================================================================
// divisor_load.sv  output divisor m and its load strobe mld
// ==============================================================================
`timescale 1ns/1ps

module divisor_load (
    input  logic       ckdiv,
    input  logic       reset_n,
    input  logic [2:0] m_request,
    output logic [2:0] m,
    output logic       mld
);

    localparam logic [2:0] M_RESET = 3'd2;

    typedef enum logic [1:0] {IDLE, SETTLE, LOAD, GUARD} phase_t;

    phase_t     phase;
    logic [1:0] wait_count;

    // mld rises two ckdiv cycles after m settles and stays high one cycle.
    // m then holds for one more cycle, well past the three ck periods that
    // odiv needs after mld falls. The reset divisor is loaded the same way.
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            m          <= M_RESET;
            mld        <= 1'b0;
            phase      <= SETTLE;
            wait_count <= 2'd2;
        end else begin
            case (phase)
                IDLE: begin
                    if (m_request != m) begin
                        m          <= m_request;
                        phase      <= SETTLE;
                        wait_count <= 2'd2;
                    end
                end
                SETTLE: begin
                    if (wait_count == 2'd1) begin
                        mld   <= 1'b1;
                        phase <= LOAD;
                    end
                    wait_count <= wait_count - 2'd1;
                end
                LOAD: begin
                    mld   <= 1'b0;
                    phase <= GUARD;
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
