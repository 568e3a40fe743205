// ==============================================================================
// sequencer.sv  start-up, calibration, track and hold
// ==============================================================================
`timescale 1ns/1ps

module sequencer (
    input  logic        ckdiv,
    input  logic        reset_n,

    // settings
    input  logic        enable,
    input  logic        power_down,
    input  logic        hold_request,
    input  logic        output_enable,
    input  logic        restart_event,
    input  logic        start_event,
    input  logic        channel_event,
    input  logic [3:0]  n_int,
    input  logic [15:0] frac,
    input  logic [12:0] k_preset,
    input  logic        lms_enable,
    input  logic        band_override_enable,
    input  logic [3:0]  band_override,
    input  logic        icp_override_enable,
    input  logic [2:0]  icp_override,

    // monitors
    input  logic [3:0]  ref_edges,
    input  logic        ref_lost,
    input  logic        locked,
    input  logic        settled,
    input  logic [12:0] gain,
    input  logic [12:0] gain_average,
    input  logic        dwell_fail,
    input  logic        trim_done,

    // shared divider
    output logic        divide_start,
    output logic [33:0] dividend,
    output logic [23:0] divisor,
    input  logic [13:0] quotient,
    input  logic        divide_done,

    // core
    output logic        pump_enable,
    output logic        pfd_reset,
    output logic        limit,
    output logic        sync,
    output logic [3:0]  pre,
    output logic [2:0]  icp,
    output logic [3:0]  bnd,
    output logic        oe,
    output logic        lock,

    // code path and LMS
    output logic        open,
    output logic        run,
    output logic        align,
    output logic        dither_enable,
    output logic [3:0]  path_n_int,
    output logic [15:0] path_frac,
    output logic        lms_active,
    output logic        lms_restart,
    output logic        gain_load,
    output logic [12:0] gain_load_value,
    output logic        lock_restart,
    output logic        trim_run,

    // status
    output logic [2:0]  state_code,
    output logic        parked,
    output logic        lms_fail,
    output logic        acquire_fail
);

    typedef enum logic [2:0] {
        RESET     = 3'd0,
        SEARCH    = 3'd1,
        KVCO      = 3'd2,
        ACQUIRE   = 3'd3,
        CALIBRATE = 3'd4,
        TRACK     = 3'd5,
        HOLD      = 3'd6
    } state_t;

    typedef enum logic [1:0] {SETTLE, COUNT, SOLVE} phase_t;

    // ------------------------------------------------------------------------
    // budgets
    // ------------------------------------------------------------------------
    // ref edges
    localparam logic [8:0]  RESET_EDGES   = 9'd50;
    localparam logic [8:0]  TRIM_EDGES    = 9'd4;
    localparam logic [8:0]  SETTLE_EDGES  = 9'd16;
    localparam logic [8:0]  TAP_SETTLE    = 9'd128;
    localparam logic [8:0]  SEARCH_EDGES  = 9'd64;
    localparam logic [8:0]  KVCO_EDGES    = 9'd128;

    // ckdiv cycles at the channel, where ckdiv runs at f_ref
    localparam logic [15:0] LOCK_TIMEOUT  = 16'd500;
    localparam logic [15:0] TRAIN_LIMIT   = 16'd400;
    localparam logic [15:0] HOLD_TIE      = 16'd50000;

    // pre taps in sixteenths of vdd
    localparam logic [3:0]  TAP_MID       = 4'd8;
    localparam logic [3:0]  TAP_LOW       = 4'd6;
    localparam logic [3:0]  TAP_HIGH      = 4'd10;

    // fractions in 2^-16
    localparam logic [15:0] TRAIN_LOW     = 16'd8192;
    localparam logic [15:0] TRAIN_HIGH    = 16'd57344;
    localparam logic [15:0] GATE_LOW      = 16'd1024;
    localparam logic [15:0] GATE_HIGH     = 16'd64512;

    // gain in 1/64 LSB
    localparam logic [13:0] GAIN_MAX      = 14'd8064;
    localparam logic [12:0] NEAR_LOW      = 13'd64;
    localparam logic [12:0] NEAR_HIGH     = 13'd8000;

    localparam logic [3:0]  BAND_RESET    = 4'd8;
    localparam logic [2:0]  ICP_RESET     = 3'd4;
    localparam logic [1:0]  FAIL_LIMIT    = 2'd3;

    // One count over 64 ref cycles at N = 9 is 9216 channel words of 2^-16
    // (f_vco = count * 18 * f_ref / 64 against 2 * (N_int + F) * f_ref).
    // Over 128 ref cycles the same holds for 4608.
    localparam logic [13:0] SEARCH_SCALE  = 14'd9216;
    localparam logic [12:0] KVCO_SCALE    = 13'd4608;

    // ------------------------------------------------------------------------
    // state
    // ------------------------------------------------------------------------
    state_t      state;
    state_t      next_state;
    phase_t      phase;
    logic        go;
    logic        resume;
    logic        start;
    logic        timed_out;
    logic        scaling;
    logic [1:0]  bit_index;
    logic        high_tap;
    logic [8:0]  ref_window;
    logic [9:0]  cycles;
    logic [15:0] timer;
    logic [9:0]  count_low;
    logic [9:0]  count_high;
    logic [3:0]  tap;
    logic        training;
    logic        hold_from_track;
    logic        channel_dirty;
    logic [1:0]  fail_count;
    logic [3:0]  active_n_int;
    logic [15:0] active_frac;
    logic        trim_pending;

    logic [19:0] channel;
    logic        needs_training;
    logic [15:0] train_frac;
    logic        gated;
    logic [8:0]  ref_window_next;
    logic [9:0]  cycles_next;
    logic        window_done;
    logic        too_fast;
    logic signed [10:0] count_rise;
    logic [2:0]  icp_choice;
    logic [22:0] low_words;
    logic        below_low;
    logic [22:0] tap_distance;
    logic [23:0] tap_divisor;
    logic [3:0]  tap_choice;
    logic [12:0] scaled_gain;
    logic        near_bound;
    logic        training_done;

    assign state_code = state;

    // power_down taken and the loop held in reset, so the bias may stop
    assign parked     = power_down && state == RESET;
    assign channel    = {n_int, frac};

    // ------------------------------------------------------------------------
    // channel rules
    // ------------------------------------------------------------------------
    assign needs_training = lms_enable && (frac < TRAIN_LOW || frac > TRAIN_HIGH);
    assign train_frac     = frac < TRAIN_LOW ? TRAIN_LOW : TRAIN_HIGH;
    assign gated          = frac < GATE_LOW || frac > GATE_HIGH;
    assign near_bound     = gain <= NEAR_LOW || gain >= NEAR_HIGH;

    // Training runs 400 cycles (8 us). A gain beyond reach runs into its
    // bound well inside that time at the coarse steps, and is flagged there.
    // Only a dwell failure of this training ends it early. lms_fail may still
    // hold a failure from an earlier calibration, which must not cut this
    // one short.
    assign training_done  = timer == TRAIN_LIMIT - 16'd1 || dwell_fail;

    // ------------------------------------------------------------------------
    // counting windows
    // ------------------------------------------------------------------------
    assign ref_window_next = ref_window + {5'd0, ref_edges};
    assign cycles_next     = cycles + 10'd1;
    assign window_done     = phase == COUNT &&
                             ref_window_next >= (state == SEARCH ? SEARCH_EDGES : KVCO_EDGES);
    assign too_fast        = 24'(cycles_next) * 24'(SEARCH_SCALE) > 24'(channel);

    // ------------------------------------------------------------------------
    // pump current from the K_vco counts
    // ------------------------------------------------------------------------
    // I_cp * K_vco is aimed at 6 mA*MHz/V with the nominal code currents
    // taken as 10 uA * 1.22^code. One count of the rise between taps 6 and 10
    // is 23.4 MHz/V, so the target is rise * 1.22^code = 25.6, and the
    // thresholds are the geometric midpoints between codes.
    assign count_rise = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

    always_comb begin
        if      (count_rise >= 24) icp_choice = 3'd0;
        else if (count_rise >= 19) icp_choice = 3'd1;
        else if (count_rise >= 16) icp_choice = 3'd2;
        else if (count_rise >= 13) icp_choice = 3'd3;
        else if (count_rise >= 11) icp_choice = 3'd4;
        else if (count_rise >= 9)  icp_choice = 3'd5;
        else if (count_rise >= 8)  icp_choice = 3'd6;
        else                       icp_choice = 3'd7;
    end

    // ------------------------------------------------------------------------
    // hold tap and gain scaling on the shared divider
    // ------------------------------------------------------------------------
    // The tap is 6 + 4 (target - count_low) / (count_high - count_low) in
    // words of 1/4608 count, rounded to the nearest sixteenth of vdd.
    assign low_words    = 23'(count_low) * 23'(KVCO_SCALE);
    assign below_low    = 23'(channel) < low_words;
    assign tap_distance = below_low ? low_words - 23'(channel) : 23'(channel) - low_words;
    assign tap_divisor  = 24'(count_high - count_low) * 24'(KVCO_SCALE);

    always_comb begin
        if (state == ACQUIRE) begin
            dividend = 34'({tap_distance, 2'b00}) + 34'(tap_divisor >> 1);
            divisor  = tap_divisor;
        end else begin
            dividend = 34'(gain_average) * 34'({active_n_int, active_frac}) + 34'(channel >> 1);
            divisor  = 24'(channel);
        end
    end

    always_comb begin
        if (below_low)
            tap_choice = quotient >= 14'd5 ? 4'd1 : TAP_LOW - 4'(quotient);
        else
            tap_choice = quotient >= 14'd9 ? 4'd15 : TAP_LOW + 4'(quotient);
    end

    assign scaled_gain = quotient > GAIN_MAX ? GAIN_MAX[12:0] : quotient[12:0];

    // ------------------------------------------------------------------------
    // transitions
    // ------------------------------------------------------------------------
    always_comb begin
        go         = 1'b0;
        next_state = state;
        resume     = 1'b0;
        start      = 1'b0;
        timed_out  = 1'b0;

        if (power_down || !enable) begin
            go         = state != RESET;
            next_state = RESET;
        end else if (restart_event) begin
            go         = 1'b1;
            next_state = RESET;
        end else if (start_event) begin
            go         = 1'b1;
            next_state = TRACK;
            start      = 1'b1;
        end else if (state != RESET && state != HOLD && (ref_lost || hold_request)) begin
            go         = 1'b1;
            next_state = HOLD;
        end else if (channel_event && state != RESET && state != HOLD) begin
            go         = 1'b1;
            next_state = SEARCH;
        end else begin
            case (state)
                RESET: begin
                    go         = ref_window_next >= RESET_EDGES && !trim_pending;
                    next_state = SEARCH;
                end
                SEARCH: begin
                    go         = band_override_enable || (window_done && bit_index == 2'd0);
                    next_state = KVCO;
                end
                KVCO: begin
                    go         = phase == SOLVE;
                    next_state = ACQUIRE;
                end
                ACQUIRE: begin
                    timed_out  = !locked && timer == LOCK_TIMEOUT - 16'd1;
                    go         = locked || timed_out;
                    if (timed_out)       next_state = SEARCH;
                    else if (lms_enable) next_state = CALIBRATE;
                    else                 next_state = TRACK;
                end
                CALIBRATE: begin
                    go         = phase == SOLVE && divide_done;
                    next_state = TRACK;
                end
                TRACK: begin
                    timed_out  = !locked && timer == LOCK_TIMEOUT - 16'd1;
                    go         = timed_out;
                    next_state = SEARCH;
                end
                HOLD: begin
                    go         = !ref_lost && !hold_request;
                    resume     = hold_from_track && !channel_dirty;
                    next_state = SEARCH;
                    if (resume) next_state = TRACK;
                end
                default: begin
                    go         = 1'b1;
                    next_state = RESET;
                end
            endcase
        end
    end

    // The code path aligns on the same edge that raises sync, so the edge
    // that the counter aligns to ref is the one that carries code 0.
    assign align = go && (next_state == ACQUIRE || start || resume);

    // The gain is loaded on the same edge, so the first code after it
    // already uses the new gain.
    assign scaling         = go && next_state == TRACK && state == CALIBRATE;
    assign lms_restart     = go && (next_state == ACQUIRE || start);
    assign gain_load       = lms_restart || scaling;
    assign gain_load_value = scaling ? scaled_gain : k_preset;

    // The aligning edge loads the accumulator with the fraction it starts,
    // before active_frac has taken it.
    always_comb begin
        path_n_int = active_n_int;
        path_frac  = active_frac;
        if (align && !resume) begin
            path_n_int = n_int;
            path_frac  = next_state == ACQUIRE && needs_training ? train_frac : frac;
        end
    end

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            state           <= RESET;
            phase           <= SETTLE;
            bit_index       <= 2'd3;
            high_tap        <= 1'b0;
            ref_window      <= '0;
            cycles          <= '0;
            timer           <= '0;
            count_low       <= '0;
            count_high      <= '0;
            tap             <= TAP_MID;
            training        <= 1'b0;
            hold_from_track <= 1'b0;
            channel_dirty   <= 1'b0;
            fail_count      <= '0;
            lms_fail        <= 1'b0;
            acquire_fail    <= 1'b0;
            pump_enable     <= 1'b0;
            pfd_reset       <= 1'b1;
            limit           <= 1'b0;
            sync            <= 1'b0;
            pre             <= 4'd0;
            icp             <= ICP_RESET;
            bnd             <= BAND_RESET;
            oe              <= 1'b0;
            lock            <= 1'b0;
            open            <= 1'b1;
            run             <= 1'b0;
            dither_enable   <= 1'b0;
            active_n_int    <= 4'd8;
            active_frac     <= '0;
            lms_active      <= 1'b0;
            lock_restart    <= 1'b0;
            divide_start    <= 1'b0;
        end else begin

            // pulses
            sync         <= 1'b0;
            lock_restart <= 1'b0;
            divide_start <= 1'b0;

            if (dwell_fail)
                lms_fail <= 1'b1;
            if (channel_event)
                channel_dirty <= 1'b1;

            if (go) begin

                // common to every entry
                state      <= next_state;
                phase      <= SETTLE;
                ref_window <= '0;
                cycles     <= '0;
                timer      <= '0;
                lock       <= 1'b0;
                limit      <= 1'b0;

                if (timed_out) begin
                    if (fail_count != FAIL_LIMIT)
                        fail_count <= fail_count + 2'd1;
                    if (fail_count == FAIL_LIMIT - 2'd1)
                        acquire_fail <= 1'b1;
                end

                if (next_state == RESET || channel_event || start) begin
                    lms_fail     <= 1'b0;
                    acquire_fail <= 1'b0;
                    fail_count   <= '0;
                end

                case (next_state)

                    // bias on, pump off, vctrl tied to the middle tap once enabled
                    RESET: begin
                        pump_enable     <= 1'b0;
                        pfd_reset       <= 1'b1;
                        pre             <= 4'd0;
                        bnd             <= BAND_RESET;
                        icp             <= ICP_RESET;
                        open            <= 1'b1;
                        run             <= 1'b0;
                        dither_enable   <= 1'b0;
                        lms_active      <= 1'b0;
                        oe              <= 1'b0;
                        tap             <= TAP_MID;
                        hold_from_track <= 1'b0;
                    end

                    // binary search on the band at the middle tap
                    SEARCH: begin
                        pump_enable     <= 1'b0;
                        pfd_reset       <= 1'b1;
                        pre             <= TAP_MID;
                        bnd             <= band_override_enable ? band_override : BAND_RESET;
                        bit_index       <= 2'd3;
                        open            <= 1'b1;
                        run             <= 1'b0;
                        dither_enable   <= 1'b0;
                        lms_active      <= 1'b0;
                        oe              <= 1'b0;
                        tap             <= TAP_MID;
                        training        <= 1'b0;
                        hold_from_track <= 1'b0;
                        channel_dirty   <= 1'b0;
                    end

                    // counts at two taps
                    KVCO: begin
                        pre      <= TAP_LOW;
                        high_tap <= 1'b0;
                        if (state == SEARCH && !band_override_enable && too_fast)
                            bnd[0] <= 1'b0;
                    end

                    // pump on from an aligned counter, at the training channel
                    ACQUIRE: begin
                        if (state == KVCO) begin
                            icp          <= icp_override_enable ? icp_override : icp_choice;
                            divide_start <= 1'b1;
                        end
                        pre             <= 4'd0;
                        pump_enable     <= 1'b1;
                        pfd_reset       <= 1'b1;
                        open            <= 1'b0;
                        run             <= 1'b1;
                        sync            <= 1'b1;
                        dither_enable   <= 1'b0;
                        lms_active      <= 1'b0;
                        active_n_int    <= n_int;
                        active_frac     <= needs_training ? train_frac : frac;
                        training        <= needs_training;
                        lock_restart    <= 1'b1;
                    end

                    // LMS with code dither, lock port still low
                    CALIBRATE: begin
                        phase         <= COUNT;
                        dither_enable <= 1'b1;
                        lms_active    <= 1'b1;
                    end

                    TRACK: begin
                        if (start) begin
                            bnd             <= band_override_enable ? band_override : bnd;
                            icp             <= icp_override_enable ? icp_override : icp;
                        end
                        if (start || resume) begin
                            pre          <= 4'd0;
                            pump_enable  <= 1'b1;
                            pfd_reset    <= resume;
                            open         <= 1'b0;
                            run          <= 1'b1;
                            sync         <= resume;
                            lock_restart <= 1'b1;
                        end
                        if (start) begin
                            active_n_int <= n_int;
                            active_frac  <= frac;
                            training     <= 1'b0;
                        end

                        // Acquire goes straight to track when lms_enable was
                        // cleared after its entry. The loop may then sit at the
                        // training channel, so the programmed channel is
                        // acquired as after calibrate, with lim off.
                        if (state == ACQUIRE) begin
                            active_frac  <= frac;
                            training     <= 1'b0;
                            lock_restart <= training;
                        end

                        // end of training: the mean gain, scaled from a nearby channel
                        if (state == CALIBRATE) begin
                            active_frac  <= frac;
                            training     <= 1'b0;
                            lock_restart <= training;
                            if (quotient > GAIN_MAX)
                                lms_fail <= 1'b1;
                        end

                        dither_enable   <= 1'b0;
                        lms_active      <= lms_enable && !gated;
                        hold_from_track <= 1'b0;
                        oe              <= output_enable;
                    end

                    // pump off, PFD in reset, every code frozen
                    HOLD: begin
                        pump_enable     <= 1'b0;
                        pfd_reset       <= 1'b1;
                        pre             <= 4'd0;
                        run             <= 1'b0;
                        dither_enable   <= 1'b0;
                        lms_active      <= 1'b0;
                        hold_from_track <= state == TRACK;
                        channel_dirty   <= channel_event;
                        oe              <= output_enable && state == TRACK;
                    end

                    default: ;
                endcase

            end else begin

                // The PFD leaves reset on the edge after sync. That edge comes
                // once the counter has aligned to ref, so the PFD never sees the
                // aligning ref edge against a feedback edge from before sync.
                if (sync)
                    pfd_reset <= 1'b0;

                case (state)

                    RESET: begin
                        // The count saturates, because trim training may
                        // outlast the reset budget.
                        if (enable && !power_down && !ref_lost) begin
                            pre        <= TAP_MID;
                            ref_window <= ref_window_next >= RESET_EDGES ? RESET_EDGES : ref_window_next;
                        end else if (enable && !power_down) begin
                            pre        <= TAP_MID;
                            ref_window <= '0;
                        end else begin
                            pre        <= 4'd0;
                            ref_window <= '0;
                        end
                    end

                    SEARCH: begin
                        if (phase == SETTLE) begin
                            if (ref_window_next >= SETTLE_EDGES) begin
                                phase      <= COUNT;
                                ref_window <= '0;
                                cycles     <= '0;
                            end else begin
                                ref_window <= ref_window_next;
                            end
                        end else if (window_done) begin
                            if (too_fast)
                                bnd[bit_index] <= 1'b0;
                            bnd[bit_index - 2'd1] <= 1'b1;
                            bit_index  <= bit_index - 2'd1;
                            phase      <= SETTLE;
                            ref_window <= '0;
                        end else begin
                            ref_window <= ref_window_next;
                            cycles     <= cycles_next;
                        end
                    end

                    // A ladder tap reaches vctrl through the ladder and R1 into
                    // C1, a time constant of 1 to 1.5 us, so each tap settles
                    // 128 edges before its count. After 16 edges the counts
                    // read K_vco 14 % low and picked the next icp code up.
                    KVCO: begin
                        if (phase == SETTLE) begin
                            if (ref_window_next >= TAP_SETTLE) begin
                                phase      <= COUNT;
                                ref_window <= '0;
                                cycles     <= '0;
                            end else begin
                                ref_window <= ref_window_next;
                            end
                        end else if (phase == COUNT) begin
                            if (window_done) begin
                                ref_window <= '0;
                                if (!high_tap) begin
                                    count_low <= cycles_next;
                                    high_tap  <= 1'b1;
                                    pre       <= TAP_HIGH;
                                    phase     <= SETTLE;
                                end else begin
                                    count_high <= cycles_next;
                                    phase      <= SOLVE;
                                end
                            end else begin
                                ref_window <= ref_window_next;
                                cycles     <= cycles_next;
                            end
                        end
                    end

                    ACQUIRE: begin
                        timer <= timer + 16'd1;
                        if (divide_done)
                            tap <= count_high > count_low ? tap_choice : TAP_MID;
                    end

                    CALIBRATE: begin
                        if (phase == COUNT) begin
                            if (timer != 16'hFFFF)
                                timer <= timer + 16'd1;
                            if (training_done) begin
                                if (near_bound)
                                    lms_fail <= 1'b1;
                                phase         <= SOLVE;
                                dither_enable <= 1'b0;
                                lms_active    <= 1'b0;
                                divide_start  <= 1'b1;
                            end
                        end
                    end

                    TRACK: begin
                        lock       <= locked && !lock_restart;
                        oe         <= output_enable;
                        lms_active <= lms_enable && !gated;
                        if (settled && !lock_restart)
                            limit <= 1'b1;
                        if (locked) begin
                            timer      <= '0;
                            fail_count <= '0;
                        end else begin
                            timer <= timer + 16'd1;
                        end
                    end

                    HOLD: begin
                        oe <= output_enable && hold_from_track;
                        if (timer != HOLD_TIE)
                            timer <= timer + 16'd1;
                        else
                            pre <= tap;
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // DTC trim training
    // ------------------------------------------------------------------------
    // Trim is trained in reset after a logic reset or a power down, once the
    // monitor has seen 4 ref edges since the last loss. It is frozen in every
    // other state and through restarts, channel writes and holds. A loss of
    // ref drops trim_run, which resets the search, and the search starts
    // again from its MSB when the reference is back.
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            trim_pending <= 1'b1;
            trim_run     <= 1'b0;
        end else begin
            if (power_down)
                trim_pending <= 1'b1;
            else if (trim_run && trim_done)
                trim_pending <= 1'b0;

            trim_run <= trim_pending && !(trim_run && trim_done) && state == RESET &&
                        enable && !power_down && !ref_lost && ref_window_next >= TRIM_EDGES;
        end
    end

endmodule
