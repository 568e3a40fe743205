// ==============================================================================
// fulcrum_cosim.sv  control logic for d_cosim, started in track
// ==============================================================================
`timescale 1ns/1ps

// d_cosim maps its bridge vectors MSB first onto din and then onto dout and
// status, in port order:
//   din    [5] rst_n  [4] refclk  [3] ckdiv  [2] wide  [1] bbq  [0] late
//   dout   [31] bias_enable  [30] pump_enable  [29] pfd_reset  [28] limit
//          [27] sync         [26:23] pre       [22:20] icp     [19:16] bnd
//          [15:12] n         [11:5] code       [4:2] m         [1] mld   [0] oe
//   status [22:18] trim  [17] lock  [16] ref_lost  [15:0] reg_read_data
//
// The Icarus shim of d_cosim carries at most 32 bits a port, so the outputs
// are split over two ports. The d_cosim output vector still runs over both.
module fulcrum_cosim #(
    parameter logic [3:0]  N_INT    = 4'd7,
    parameter logic [15:0] FRAC     = 16'd47104,
    parameter logic [12:0] K_PRESET = 13'd5120,
    parameter logic [3:0]  BAND     = 4'd8,
    parameter logic [2:0]  ICP      = 3'd4,
    parameter logic [2:0]  M        = 3'd2,
    parameter logic [4:0]  TRIM     = 5'd16
) (
    input  logic [5:0]  din,
    output logic [31:0] dout,
    output logic [22:0] status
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
    logic        late;
    logic [4:0]  trim;

    assign {rst_n, refclk, ckdiv, wide, bbq, late} = din;

    fulcrum_logic logic_top (.*);

    assign dout   = {bias_enable, pump_enable, pfd_reset, limit, sync, pre, icp, bnd,
                     n, code, m, mld, oe};
    assign status = {trim, lock, ref_lost, reg_read_data};

    // ------------------------------------------------------------------------
    // configuration held through reset
    // ------------------------------------------------------------------------
    // The channel, M, the LMS word with the K preset and the band, icp and trim
    // overrides are forced into the register block from time 0 and released
    // once its reset is over, so they stand as if written. The sequencer's
    // band and icp are held the same way until the ckdiv reset is over, so
    // the ring runs at the channel's band from the start, as in the
    // free-running core, and the entry into track changes neither.
    initial begin
        force logic_top.registers.fraction_written     = FRAC;
        force logic_top.registers.frac                 = FRAC;
        force logic_top.registers.n_int                = N_INT;
        force logic_top.registers.m                    = M;
        force logic_top.registers.k_preset             = K_PRESET;
        force logic_top.registers.lms_enable           = 1'b1;
        force logic_top.registers.step_mode            = 2'd0;
        force logic_top.registers.band_override        = BAND;
        force logic_top.registers.band_override_enable = 1'b1;
        force logic_top.registers.icp_override         = ICP;
        force logic_top.registers.icp_override_enable  = 1'b1;
        force logic_top.registers.trim_override        = TRIM;
        force logic_top.registers.trim_override_enable = 1'b1;
        force logic_top.control.bnd                    = BAND;
        force logic_top.control.icp                    = ICP;
    end

    // The ckdiv side of the settings crossing holds the same word with the
    // start toggle already flipped, so the first ckdiv falling edge after its
    // reset sees the start event and enters track. Going through the
    // handshake instead cost two refclk and three ckdiv periods (entry near
    // 163 ns). The register write below flips the same toggle on the refclk
    // side, and the word it sends later equals this one, so it raises no
    // second event.
    localparam logic [54:0] SETTINGS_TRACK = {
        1'b1, 1'b0, 1'b1, 1'b0,
        3'b010,
        N_INT, FRAC, M,
        K_PRESET, 1'b1, 2'd0,
        1'b1, BAND, 1'b1, ICP
    };

    initial force logic_top.settings_crossing.destination_data = SETTINGS_TRACK;

    logic held = 1'b1;

    always @(negedge ckdiv) begin
        if (held && logic_top.div_reset_n) begin
            release logic_top.control.bnd;
            release logic_top.control.icp;
            release logic_top.settings_crossing.destination_data;
            held = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // control word
    // ------------------------------------------------------------------------
    // The only write, enable with start in track and output enable, changes
    // on the first falling refclk edge after the register block's reset and
    // is taken half a cycle later, so the registers read back as written.
    // The logic has entered track by then: pump_enable rising marks the
    // entry, whose ckdiv falling edge aligns the modulator (residue 0,
    // code 0); sync is not raised.
    logic written;

    always @(negedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            written        <= 1'b0;
            reg_write      <= 1'b0;
            reg_address    <= 4'h8;
            reg_write_data <= '0;
        end else if (logic_top.ref_reset_n && !written) begin
            release logic_top.registers.fraction_written;
            release logic_top.registers.frac;
            release logic_top.registers.n_int;
            release logic_top.registers.m;
            release logic_top.registers.k_preset;
            release logic_top.registers.lms_enable;
            release logic_top.registers.step_mode;
            release logic_top.registers.band_override;
            release logic_top.registers.band_override_enable;
            release logic_top.registers.icp_override;
            release logic_top.registers.icp_override_enable;
            release logic_top.registers.trim_override;
            release logic_top.registers.trim_override_enable;
            written        <= 1'b1;
            reg_write      <= 1'b1;
            reg_address    <= 4'h0;
            reg_write_data <= 16'h0019;
        end else begin
            reg_write      <= 1'b0;
            reg_address    <= 4'h8;
            reg_write_data <= '0;
        end
    end

endmodule
