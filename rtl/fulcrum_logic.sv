// ==============================================================================
// fulcrum_logic.sv  control logic of the clock generator
// ==============================================================================
`timescale 1ns/1ps

module fulcrum_logic (
    input  logic        refclk,
    input  logic        ckdiv,
    input  logic        rst_n,
    input  logic        wide,
    input  logic        bbq,
    input  logic        late,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic        bias_enable,
    output logic        pump_enable,
    output logic        pfd_reset,
    output logic        limit,
    output logic        sync,
    output logic [3:0]  pre,
    output logic [2:0]  icp,
    output logic [3:0]  bnd,
    output logic [3:0]  n,
    output logic [6:0]  code,
    output logic [4:0]  trim,
    output logic [2:0]  m,
    output logic        mld,
    output logic        oe,

    output logic        lock,
    output logic        ref_lost
);

    // Register reset values in settings order, so the ckdiv side starts from
    // the same word that the register block holds.
    localparam logic [54:0] SETTINGS_RESET = {
        4'b0000, 3'b000,
        4'd8, 16'd0, 3'd2,
        13'd5632, 1'b1, 2'd0,
        1'b0, 4'd8, 1'b0, 3'd4
    };

    // ------------------------------------------------------------------------
    // resets
    // ------------------------------------------------------------------------
    logic ref_reset_n;
    logic div_reset_n;

    reset_sync #(.FALLING(1'b0)) ref_reset (
        .clock   (refclk),
        .rst_n   (rst_n),
        .reset_n (ref_reset_n)
    );

    reset_sync #(.FALLING(1'b1)) div_reset (
        .clock   (ckdiv),
        .rst_n   (rst_n),
        .reset_n (div_reset_n)
    );

    // ------------------------------------------------------------------------
    // registers on refclk
    // ------------------------------------------------------------------------
    logic [54:0] settings_ref;
    logic [54:0] settings;
    logic        launch;
    logic        settings_busy;
    logic [22:0] readback_div;
    logic [22:0] readback;
    logic [3:0]  flags_div;
    logic [3:0]  flags;
    logic        power_down_written;
    logic        parked_div;
    logic        parked;
    logic        trim_override_enable;
    logic [4:0]  trim_override;
    logic        trim_fail;

    register_block registers (
        .refclk               (refclk),
        .reset_n              (ref_reset_n),
        .reg_write            (reg_write),
        .reg_address          (reg_address),
        .reg_write_data       (reg_write_data),
        .reg_read_data        (reg_read_data),
        .bias_enable          (bias_enable),
        .power_down           (power_down_written),
        .settings             (settings_ref),
        .launch               (launch),
        .busy                 (settings_busy),
        .parked               (parked),
        .trim_override_enable (trim_override_enable),
        .trim_override        (trim_override),
        .trim                 (trim),
        .trim_fail            (trim_fail),
        .lock                 (flags[3]),
        .lms_fail             (flags[2]),
        .ref_lost             (flags[1]),
        .acquire_fail         (flags[0]),
        .state                (readback[22:20]),
        .band                 (readback[19:16]),
        .icp                  (readback[15:13]),
        .gain                 (readback[12:0])
    );

    // ------------------------------------------------------------------------
    // crossings
    // ------------------------------------------------------------------------
    bus_crossing #(
        .WIDTH               (55),
        .RESET_VALUE         (SETTINGS_RESET),
        .SOURCE_FALLING      (1'b0),
        .DESTINATION_FALLING (1'b1)
    ) settings_crossing (
        .source_clock        (refclk),
        .source_reset_n      (ref_reset_n),
        .source_data         (settings_ref),
        .launch              (launch),
        .busy                (settings_busy),
        .destination_clock   (ckdiv),
        .destination_reset_n (div_reset_n),
        .destination_data    (settings)
    );

    // state, band, icp and gain go back as one word
    bus_crossing #(
        .WIDTH               (23),
        .RESET_VALUE         ({3'd0, 4'd8, 3'd4, 13'd5632}),
        .SOURCE_FALLING      (1'b1),
        .DESTINATION_FALLING (1'b0)
    ) readback_crossing (
        .source_clock        (ckdiv),
        .source_reset_n      (div_reset_n),
        .source_data         (readback_div),
        .launch              (1'b1),
        .busy                (),
        .destination_clock   (refclk),
        .destination_reset_n (ref_reset_n),
        .destination_data    (readback)
    );

    synchroniser #(.WIDTH(4), .FALLING(1'b0)) flag_sync (
        .clock    (refclk),
        .reset_n  (ref_reset_n),
        .data_in  (flags_div),
        .data_out (flags)
    );

    synchroniser #(.FALLING(1'b0)) parked_sync (
        .clock    (refclk),
        .reset_n  (ref_reset_n),
        .data_in  (parked_div),
        .data_out (parked)
    );

    // ------------------------------------------------------------------------
    // settings on ckdiv
    // ------------------------------------------------------------------------
    logic        enable;
    logic        hold_request;
    logic        output_enable;
    logic        power_down;
    logic [2:0]  toggles;
    logic [2:0]  toggles_before;
    logic [3:0]  n_int;
    logic [15:0] frac;
    logic [2:0]  m_request;
    logic [12:0] k_preset;
    logic        lms_enable;
    logic [1:0]  step_mode;
    logic        band_override_enable;
    logic [3:0]  band_override;
    logic        icp_override_enable;
    logic [2:0]  icp_override;
    logic        restart_event;
    logic        start_event;
    logic        channel_event;

    assign {enable, hold_request, output_enable, power_down,
            toggles,
            n_int, frac, m_request,
            k_preset, lms_enable, step_mode,
            band_override_enable, band_override, icp_override_enable, icp_override} = settings;

    // restart, start in track and channel writes arrive as toggles
    always_ff @(negedge ckdiv or negedge div_reset_n) begin
        if (!div_reset_n) toggles_before <= '0;
        else              toggles_before <= toggles;
    end

    assign {restart_event, start_event, channel_event} = toggles ^ toggles_before;

    // ------------------------------------------------------------------------
    // monitors
    // ------------------------------------------------------------------------
    logic [3:0] ref_edges;
    logic       wide_seen;
    logic       locked;
    logic       settled;
    logic       lock_restart;

    ref_monitor reference (
        .refclk      (refclk),
        .ref_reset_n (ref_reset_n),
        .ckdiv       (ckdiv),
        .reset_n     (div_reset_n),
        .ref_edges   (ref_edges),
        .ref_lost    (ref_lost)
    );

    synchroniser #(.FALLING(1'b1)) wide_sync (
        .clock    (ckdiv),
        .reset_n  (div_reset_n),
        .data_in  (wide),
        .data_out (wide_seen)
    );

    lock_detect lock_monitor (
        .ckdiv     (ckdiv),
        .reset_n   (div_reset_n),
        .restart   (lock_restart),
        .ref_edges (ref_edges),
        .wide      (wide_seen),
        .locked    (locked),
        .settled   (settled)
    );

    // ------------------------------------------------------------------------
    // sequencer
    // ------------------------------------------------------------------------
    logic        divide_start;
    logic [33:0] dividend;
    logic [23:0] divisor;
    logic [13:0] quotient;
    logic        divide_done;
    logic        open;
    logic        run;
    logic        align;
    logic        dither_enable;
    logic [3:0]  path_n_int;
    logic [15:0] path_frac;
    logic        lms_active;
    logic        lms_restart;
    logic        gain_load;
    logic [12:0] gain_load_value;
    logic [12:0] gain;
    logic [12:0] gain_average;
    logic        dwell_fail;
    logic [2:0]  state_code;
    logic        parked_loop;
    logic        lms_fail;
    logic        acquire_fail;
    logic        oe_loop;
    logic        lock_loop;
    logic        trim_run;
    logic        trim_done_ref;
    logic        trim_done;

    sequencer control (
        .ckdiv                (ckdiv),
        .reset_n              (div_reset_n),
        .enable               (enable),
        .power_down           (power_down),
        .hold_request         (hold_request),
        .output_enable        (output_enable),
        .restart_event        (restart_event),
        .start_event          (start_event),
        .channel_event        (channel_event),
        .n_int                (n_int),
        .frac                 (frac),
        .k_preset             (k_preset),
        .lms_enable           (lms_enable),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .icp_override_enable  (icp_override_enable),
        .icp_override         (icp_override),
        .ref_edges            (ref_edges),
        .ref_lost             (ref_lost),
        .locked               (locked),
        .settled              (settled),
        .gain                 (gain),
        .gain_average         (gain_average),
        .dwell_fail           (dwell_fail),
        .trim_done            (trim_done),
        .divide_start         (divide_start),
        .dividend             (dividend),
        .divisor              (divisor),
        .quotient             (quotient),
        .divide_done          (divide_done),
        .pump_enable          (pump_enable),
        .pfd_reset            (pfd_reset),
        .limit                (limit),
        .sync                 (sync),
        .pre                  (pre),
        .icp                  (icp),
        .bnd                  (bnd),
        .oe                   (oe_loop),
        .lock                 (lock_loop),
        .open                 (open),
        .run                  (run),
        .align                (align),
        .dither_enable        (dither_enable),
        .path_n_int           (path_n_int),
        .path_frac            (path_frac),
        .lms_active           (lms_active),
        .lms_restart          (lms_restart),
        .gain_load            (gain_load),
        .gain_load_value      (gain_load_value),
        .lock_restart         (lock_restart),
        .trim_run             (trim_run),
        .state_code           (state_code),
        .parked               (parked_loop),
        .lms_fail             (lms_fail),
        .acquire_fail         (acquire_fail)
    );

    divider #(
        .DIVIDEND_WIDTH (34),
        .DIVISOR_WIDTH  (24),
        .QUOTIENT_WIDTH (14)
    ) solver (
        .ckdiv    (ckdiv),
        .reset_n  (div_reset_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    assign readback_div = {state_code, bnd, icp, gain};

    // ------------------------------------------------------------------------
    // DTC trim
    // ------------------------------------------------------------------------
    // The search runs on refclk, where late is launched, and only its start
    // and end cross to ckdiv.
    trim_train trim_search (
        .refclk          (refclk),
        .ref_reset_n     (ref_reset_n),
        .run             (trim_run),
        .late            (late),
        .override_enable (trim_override_enable),
        .override_value  (trim_override),
        .trim            (trim),
        .done            (trim_done_ref),
        .fail            (trim_fail)
    );

    synchroniser #(.FALLING(1'b1)) trim_done_sync (
        .clock    (ckdiv),
        .reset_n  (div_reset_n),
        .data_in  (trim_done_ref),
        .data_out (trim_done)
    );
    assign flags_div    = {lock_loop, lms_fail, ref_lost, acquire_fail};

    // ------------------------------------------------------------------------
    // power down
    // ------------------------------------------------------------------------
    // The ckdiv side reports once it holds power_down in reset, and only then
    // does the register block drop bias_enable and stop the ring. lock and oe
    // are gated by the written bit itself, so they fall on the write.
    always_ff @(negedge ckdiv or negedge div_reset_n) begin
        if (!div_reset_n) parked_div <= 1'b0;
        else              parked_div <= parked_loop;
    end

    assign lock = lock_loop && !power_down_written;
    assign oe   = oe_loop   && !power_down_written;

    // ------------------------------------------------------------------------
    // divisor, DTC code and gain
    // ------------------------------------------------------------------------
    logic        edge_late;
    logic [15:0] edge_residue;
    logic [15:0] edge_previous;

    code_path fraction (
        .ckdiv         (ckdiv),
        .reset_n       (div_reset_n),
        .run           (run),
        .align         (align),
        .open          (open),
        .n_int         (path_n_int),
        .frac          (path_frac),
        .gain          (gain),
        .dither_enable (dither_enable),
        .bbq           (bbq),
        .n             (n),
        .code          (code),
        .edge_late     (edge_late),
        .edge_residue  (edge_residue),
        .edge_previous (edge_previous)
    );

    lms gain_loop (
        .ckdiv         (ckdiv),
        .reset_n       (div_reset_n),
        .restart       (lms_restart),
        .load          (gain_load),
        .load_value    (gain_load_value),
        .active        (lms_active),
        .train         (dither_enable),
        .step_mode     (step_mode),
        .edge_late     (edge_late),
        .edge_residue  (edge_residue),
        .edge_previous (edge_previous),
        .gain          (gain),
        .gain_average  (gain_average),
        .dwell_fail    (dwell_fail)
    );

    divisor_load output_divisor (
        .ckdiv     (ckdiv),
        .reset_n   (div_reset_n),
        .m_request (m_request),
        .m         (m),
        .mld       (mld)
    );

endmodule
