// ==============================================================================
// register_block.sv  register port on refclk
// ==============================================================================
`timescale 1ns/1ps

module register_block (
    input  logic        refclk,
    input  logic        reset_n,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        bias_enable,
    output logic        power_down,

    // configuration towards ckdiv
    output logic [54:0] settings,
    output logic        launch,
    input  logic        busy,

    // status from ckdiv
    input  logic        parked,
    output logic        trim_override_enable,
    output logic [4:0]  trim_override,
    input  logic [4:0]  trim,
    input  logic        trim_fail,
    input  logic        lock,
    input  logic        lms_fail,
    input  logic        ref_lost,
    input  logic        acquire_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic [2:0]  icp,
    input  logic [12:0] gain
);

    // ------------------------------------------------------------------------
    // addresses
    // ------------------------------------------------------------------------
    localparam logic [3:0] CONTROL  = 4'h0;
    localparam logic [3:0] FRACTION = 4'h1;
    localparam logic [3:0] INTEGER  = 4'h2;
    localparam logic [3:0] DIVIDER  = 4'h3;
    localparam logic [3:0] LMS      = 4'h4;
    localparam logic [3:0] OVERRIDE = 4'h5;
    localparam logic [3:0] STATUS   = 4'h8;
    localparam logic [3:0] GAIN     = 4'h9;
    localparam logic [3:0] TRIM     = 4'hA;

    // channel limits in 2^-16: 6 + 26214/65536 is the word nearest 6.4
    localparam logic [19:0] CHANNEL_MIN = 20'd419430;
    localparam logic [19:0] CHANNEL_MAX = 20'd524288;

    // ------------------------------------------------------------------------
    // registers
    // ------------------------------------------------------------------------
    logic        enable;
    logic        hold_request;
    logic        output_enable;
    logic        restart_toggle;
    logic        start_toggle;
    logic        channel_toggle;
    logic        restart_pending;
    logic        start_pending;
    logic        channel_pending;
    logic [15:0] fraction_written;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic [2:0]  m;
    logic [12:0] k_preset;
    logic        lms_enable;
    logic [1:0]  step_mode;
    logic [3:0]  band_override;
    logic        band_override_enable;
    logic [2:0]  icp_override;
    logic        icp_override_enable;
    logic        channel_error;
    logic        pending;
    logic [19:0] channel_written;

    assign channel_written = {reg_write_data[3:0], fraction_written};

    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            enable               <= 1'b0;
            hold_request         <= 1'b0;
            output_enable        <= 1'b0;
            power_down           <= 1'b0;
            restart_pending      <= 1'b0;
            start_pending        <= 1'b0;
            channel_pending      <= 1'b0;
            fraction_written     <= 16'd0;
            n_int                <= 4'd8;
            frac                 <= 16'd0;
            m                    <= 3'd2;
            k_preset             <= 13'd5632;
            lms_enable           <= 1'b1;
            step_mode            <= 2'd0;
            band_override        <= 4'd8;
            band_override_enable <= 1'b0;
            icp_override         <= 3'd4;
            icp_override_enable  <= 1'b0;
            trim_override        <= 5'd16;
            trim_override_enable <= 1'b0;
            channel_error        <= 1'b0;
        end else if (reg_write) begin
            case (reg_address)
                CONTROL: begin
                    enable        <= reg_write_data[0];
                    hold_request  <= reg_write_data[1];
                    output_enable <= reg_write_data[4];
                    power_down    <= reg_write_data[5];
                    if (reg_write_data[2]) restart_pending <= 1'b1;
                    if (reg_write_data[3]) start_pending   <= 1'b1;
                end
                FRACTION: fraction_written <= reg_write_data;
                INTEGER: begin
                    if (channel_written >= CHANNEL_MIN && channel_written <= CHANNEL_MAX) begin
                        n_int           <= reg_write_data[3:0];
                        frac            <= fraction_written;
                        channel_pending <= 1'b1;
                        channel_error   <= 1'b0;
                    end else begin
                        channel_error   <= 1'b1;
                    end
                end
                DIVIDER: m <= reg_write_data[2:0] < 3'd2 ? 3'd2 : reg_write_data[2:0];
                LMS: begin
                    k_preset   <= reg_write_data[12:0];
                    lms_enable <= reg_write_data[13];
                    step_mode  <= reg_write_data[15:14];
                end
                OVERRIDE: begin
                    band_override        <= reg_write_data[3:0];
                    band_override_enable <= reg_write_data[4];
                    icp_override         <= reg_write_data[7:5];
                    icp_override_enable  <= reg_write_data[8];
                    trim_override        <= reg_write_data[13:9];
                    trim_override_enable <= reg_write_data[14];
                end
                default: ;
            endcase
        end else if (launch) begin
            restart_pending <= 1'b0;
            start_pending   <= 1'b0;
            channel_pending <= 1'b0;
        end
    end

    // The bias enable leaves from this domain, because ckdiv stops while the
    // bias is off and could not turn it on again. It falls only once the
    // ckdiv side reports that it has taken power_down and parked in reset,
    // so the loop logic never freezes in track with the ring stopped.
    assign bias_enable = !(power_down && parked);

    // ------------------------------------------------------------------------
    // transfer to ckdiv
    // ------------------------------------------------------------------------
    // A burst of back-to-back writes goes over as one word: the transfer
    // starts on the first cycle without a write.
    assign launch = pending && !reg_write && !busy;

    // Restart, start and channel writes reach ckdiv as toggles that flip once
    // per launch, whatever number of such writes the word gathered. A toggle
    // flipped per write would cancel itself after two writes in one word.
    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            restart_toggle <= 1'b0;
            start_toggle   <= 1'b0;
            channel_toggle <= 1'b0;
        end else if (launch) begin
            restart_toggle <= restart_toggle ^ restart_pending;
            start_toggle   <= start_toggle   ^ start_pending;
            channel_toggle <= channel_toggle ^ channel_pending;
        end
    end

    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n)       pending <= 1'b0;
        else if (reg_write) pending <= 1'b1;
        else if (launch)    pending <= 1'b0;
    end

    assign settings = {
        enable, hold_request, output_enable, power_down,
        restart_toggle ^ restart_pending,
        start_toggle   ^ start_pending,
        channel_toggle ^ channel_pending,
        n_int, frac, m,
        k_preset, lms_enable, step_mode,
        band_override_enable, band_override, icp_override_enable, icp_override
    };

    // ------------------------------------------------------------------------
    // read port, one refclk cycle of latency
    // ------------------------------------------------------------------------
    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            reg_read_data <= '0;
        end else begin
            case (reg_address)
                CONTROL:  reg_read_data <= {10'd0, power_down, output_enable, 2'b00, hold_request, enable};
                FRACTION: reg_read_data <= fraction_written;
                INTEGER:  reg_read_data <= {12'd0, n_int};
                DIVIDER:  reg_read_data <= {13'd0, m};
                LMS:      reg_read_data <= {step_mode, lms_enable, k_preset};
                OVERRIDE: reg_read_data <= {1'b0, trim_override_enable, trim_override,
                                            icp_override_enable, icp_override,
                                            band_override_enable, band_override};
                STATUS:   reg_read_data <= {1'b0, icp, band, state,
                                            acquire_fail, channel_error, ref_lost, lms_fail, lock};
                GAIN:     reg_read_data <= {3'd0, gain};
                TRIM:     reg_read_data <= {10'd0, trim_fail, trim};
                default:  reg_read_data <= '0;
            endcase
        end
    end

endmodule
