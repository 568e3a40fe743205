// ==============================================================================
// fulcrum_cosim.sv  control logic for d_cosim, started in track
// ==============================================================================
`timescale 1ns/1ps

// d_cosim maps its bridge vectors MSB first onto din and then onto dout and
// status, in port order:
//   din    [4] rst_n  [3] refclk  [2] ckdiv  [1] wide  [0] bbq
//   dout   [31] bias_enable  [30] pump_enable  [29] pfd_reset  [28] limit
//          [27] sync         [26:23] pre       [22:20] icp     [19:16] bnd
//          [15:12] n         [11:5] code       [4:2] m         [1] mld   [0] oe
//   status [17] lock  [16] ref_lost  [15:0] reg_read_data
//
// The Icarus shim of d_cosim carries at most 32 bits a port, so the outputs
// are split over two ports. The d_cosim output vector still runs over both.
//
// The writer below loads the channel, M, the LMS word with the K preset, the
// band and icp overrides, and last the control word (enable, start in track,
// output enable), one write a refclk cycle from the third falling refclk
// edge after rst_n rises. The logic enters track at most 14 refclk cycles
// after rst_n rises (13 with ckdiv at 44 to 50 MHz, 14 at 40 MHz; N = 9 until
// then, because the loop is open). pump_enable rising marks the entry: that
// ckdiv falling edge aligns the modulator (residue 0, code 0), and sync is
// not raised.
module fulcrum_cosim #(
    parameter logic [3:0]  N_INT    = 4'd7,
    parameter logic [15:0] FRAC     = 16'd63488,
    parameter logic [12:0] K_PRESET = 13'd5120,
    parameter logic [3:0]  BAND     = 4'd8,
    parameter logic [2:0]  ICP      = 3'd4,
    parameter logic [2:0]  M        = 3'd2
) (
    input  logic [4:0]  din,
    output logic [31:0] dout,
    output logic [17:0] status
);

    logic        rst_n;
    logic        refclk;
    logic        ckdiv;
    logic        wide;
    logic        bbq;
    logic        reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic        bias_enable;
    logic        pump_enable;
    logic        pfd_reset;
    logic        limit;
    logic        sync;
    logic [3:0]  pre;
    logic [2:0]  icp;
    logic [3:0]  bnd;
    logic [3:0]  n;
    logic [6:0]  code;
    logic [2:0]  m;
    logic        mld;
    logic        oe;
    logic        lock;
    logic        ref_lost;

    assign {rst_n, refclk, ckdiv, wide, bbq} = din;

    fulcrum_logic logic_top (.*);

    assign dout   = {bias_enable, pump_enable, pfd_reset, limit, sync, pre, icp, bnd,
                     n, code, m, mld, oe};
    assign status = {lock, ref_lost, reg_read_data};

    // ------------------------------------------------------------------------
    // register writer
    // ------------------------------------------------------------------------
    // Writes change on the falling refclk edge, half a cycle ahead of the
    // rising edge that takes them. The third falling edge is the first that
    // clears the register block's reset synchroniser whatever the phase of
    // the rst_n release.
    localparam int FIRST_WRITE = 3;
    localparam int WRITES      = 6;

    logic [3:0] step;

    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= '0;
            reg_write      <= 1'b0;
            reg_address    <= 4'h0;
            reg_write_data <= '0;
        end else begin
            if (step != 4'hF)
                step <= step + 4'd1;

            reg_write <= step + 4'd1 >= 4'(FIRST_WRITE) && step + 4'd1 < 4'(FIRST_WRITE + WRITES);
            case (step + 4'd1 - 4'(FIRST_WRITE))
                4'd0:    {reg_address, reg_write_data} <= {4'h1, FRAC};
                4'd1:    {reg_address, reg_write_data} <= {4'h2, 12'd0, N_INT};
                4'd2:    {reg_address, reg_write_data} <= {4'h3, 13'd0, M};
                4'd3:    {reg_address, reg_write_data} <= {4'h4, 2'd0, 1'b1, K_PRESET};
                4'd4:    {reg_address, reg_write_data} <= {4'h5, 7'd0, 1'b1, ICP, 1'b1, BAND};
                4'd5:    {reg_address, reg_write_data} <= {4'h0, 16'h0019};
                default: {reg_address, reg_write_data} <= {4'h8, 16'h0000};
            endcase
        end
    end

endmodule
