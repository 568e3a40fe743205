// ==============================================================================
// lms.sv  sign-sign LMS of the DTC gain in balanced pairs
// ==============================================================================
`timescale 1ns/1ps

module lms (
    input  logic        ckdiv,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        load,
    input  logic [12:0] load_value,
    input  logic        active,
    input  logic        train,
    input  logic [1:0]  step_mode,
    input  logic        edge_late,
    input  logic [15:0] edge_residue,
    input  logic [15:0] edge_previous,

    output logic [12:0] gain,
    output logic [12:0] gain_average,
    output logic        dwell_fail
);

    // gain in 1/64 LSB
    localparam logic [12:0] GAIN_MAX     = 13'd8064;
    localparam logic [12:0] NEAR_LOW     = 13'd64;
    localparam logic [12:0] NEAR_HIGH    = 13'd8000;
    localparam logic [7:0]  COARSE_COUNT = 8'd128;
    localparam logic [8:0]  DWELL_COUNT  = 9'd256;
    localparam logic [2:0]  GEAR_TOP     = 3'd4;
    localparam logic [1:0]  RUN_COUNT    = 2'd3;

    logic               rising;
    logic               falling;
    logic signed [1:0]  vote;
    logic               pending_rise;
    logic               pending_fall;
    logic signed [1:0]  vote_rise;
    logic signed [1:0]  vote_fall;
    logic               apply;
    logic signed [2:0]  pair;
    logic [6:0]         step;
    logic signed [15:0] moved;
    logic [12:0]        gain_next;
    logic [7:0]         updates;
    logic [8:0]         dwell;
    logic [3:0]         moves;
    logic [2:0]         moves_seen;
    logic               coarse_done;
    logic [16:0]        average;
    logic signed [17:0] average_step;
    logic               trending;
    logic [2:0]         gear;
    logic [1:0]         same_run;
    logic               last_up;
    logic               trained;
    logic               moving;
    logic               reversed;
    logic               shift_up;
    logic               shift_down;
    logic [5:0]         window;
    logic [6:0]         late_count;
    logic [6:0]         late_total;
    logic               informed;

    // ------------------------------------------------------------------------
    // one update per edge whose residue moved
    // ------------------------------------------------------------------------
    // bbq = 1 means the feedback edge was late. A late edge while the residue
    // rises says the gain is too high, so that vote lowers the gain.
    assign rising  = edge_residue > edge_previous;
    assign falling = edge_residue < edge_previous;
    assign vote    = edge_late ? 2'sd1 : -2'sd1;

    // A pair is applied once both correlation signs have a vote, so a
    // constant bbpd offset cancels.
    assign apply = active && (train || informed) &&
                   ((rising && pending_fall) || (falling && pending_rise));
    assign pair  = rising ? 3'(vote) - 3'(vote_fall) : 3'(vote_rise) - 3'(vote);

    always_comb begin
        case (step_mode)
            2'd1:    step = 7'd16;
            2'd2:    step = 7'd4;
            2'd3:    step = 7'd1;
            default: begin
                if (train)
                    step = 7'd4 << gear;
                // Without the dither the bbpd leaves a dead band around the
                // target, in which coarser steps only let the gain wander, so
                // a trained gain moves by 1/64 LSB.
                else if (trained)
                    step = 7'd1;
                else
                    step = coarse_done ? 7'd4 : 7'd16;
            end
        endcase
    end

    // ------------------------------------------------------------------------
    // training gear
    // ------------------------------------------------------------------------
    // Training starts with 1 LSB steps. A reversal of the gain halves the
    // step down to 1/16 LSB, and four moves the same way double it again, so
    // a preset 10 % off is crossed in a few pairs even at N_int + 1/8.
    assign moving     = apply && pair != 3'sd0;
    assign reversed   = moves_seen != 3'd0 && (pair > 0) != last_up;
    assign shift_down = train && moving && reversed && gear != 3'd0;
    assign shift_up   = train && moving && !reversed && same_run == RUN_COUNT && gear != GEAR_TOP;

    assign moved = $signed({3'b000, gain}) - $signed(16'(pair)) * $signed({9'd0, step});

    assign gain_next = moved < 0                         ? 13'd0    :
                       moved > $signed({3'b000, GAIN_MAX}) ? GAIN_MAX :
                                                             moved[12:0];

    // Mean of the gain over about the last 16 pairs, in 1/1024 LSB. Sign-sign
    // steps leave the gain wandering by a few steps around its target, so a
    // training result is taken from the mean, not from the last step. While
    // the gain still moves one way the mean follows it exactly, so that it
    // does not lag.
    assign average_step = ($signed({1'b0, gain_next, 4'b0000}) - $signed({1'b0, average})) >>> 4;
    assign gain_average = average[16:4] + {12'd0, average[3]};

    // ------------------------------------------------------------------------
    // gain, pairs and dwell at a bound
    // ------------------------------------------------------------------------
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            gain         <= 13'd5632;
            pending_rise <= 1'b0;
            pending_fall <= 1'b0;
            vote_rise    <= '0;
            vote_fall    <= '0;
            updates      <= '0;
            dwell        <= '0;
            dwell_fail   <= 1'b0;
            moves        <= '0;
            moves_seen   <= '0;
            average      <= {13'd5632, 4'b0000};
            gear         <= GEAR_TOP;
            same_run     <= '0;
            last_up      <= 1'b0;
            trained      <= 1'b0;
        end else if (restart || load) begin
            if (load) begin
                gain    <= load_value > GAIN_MAX ? GAIN_MAX : load_value;
                average <= {load_value > GAIN_MAX ? GAIN_MAX : load_value, 4'b0000};
            end
            if (restart) begin
                updates    <= '0;
                dwell      <= '0;
                moves_seen <= '0;
                gear       <= GEAR_TOP;
                same_run   <= '0;
                trained    <= 1'b0;
            end
            pending_rise <= 1'b0;
            pending_fall <= 1'b0;
            dwell_fail   <= 1'b0;
        end else if (!active) begin
            pending_rise <= 1'b0;
            pending_fall <= 1'b0;
            dwell_fail   <= 1'b0;
        end else if (apply) begin
            gain         <= gain_next;
            if (trending || gear != 3'd0)
                average <= {gain_next, 4'b0000};
            else
                average <= 17'($signed({1'b0, average}) + average_step);
            if (shift_up)
                gear <= gear + 3'd1;
            else if (shift_down)
                gear <= gear - 3'd1;
            if (train)
                trained <= 1'b1;
            pending_rise <= 1'b0;
            pending_fall <= 1'b0;
            if (!coarse_done) updates <= updates + 8'd2;
            if (moving) begin
                moves    <= {moves[2:0], pair > 0};
                last_up  <= pair > 0;
                if (reversed)
                    same_run <= 2'd1;
                else if (shift_up)
                    same_run <= 2'd0;
                else if (same_run != RUN_COUNT)
                    same_run <= same_run + 2'd1;
                if (moves_seen != 3'd4) moves_seen <= moves_seen + 3'd1;
            end
            if (gain_next <= NEAR_LOW || gain_next >= NEAR_HIGH) begin
                if (dwell != DWELL_COUNT) dwell <= dwell + 9'd2;
                dwell_fail <= dwell == DWELL_COUNT - 9'd2;
            end else begin
                dwell      <= '0;
                dwell_fail <= 1'b0;
            end
        end else begin
            dwell_fail <= 1'b0;
            if (rising) begin
                pending_rise <= 1'b1;
                vote_rise    <= vote;
            end
            if (falling) begin
                pending_fall <= 1'b1;
                vote_fall    <= vote;
            end
        end
    end

    assign coarse_done = updates >= COARSE_COUNT;

    assign late_total = late_count + 7'(edge_late);

    // ------------------------------------------------------------------------
    // bbpd balance in track
    // ------------------------------------------------------------------------
    // Track runs without dither. When the pump's lock point sits away from
    // the bbpd's decision point, both edge groups fall on one side of it and
    // the group with the wider code spread is late more often, which drags
    // the gain however well it is set. Track updates are therefore applied
    // only while the last window of 64 moving edges had 16 to 48 late ones.
    always_ff @(negedge ckdiv or negedge reset_n) begin
        if (!reset_n) begin
            window     <= '0;
            late_count <= '0;
            informed   <= 1'b0;
        end else if (restart || !active) begin
            window     <= '0;
            late_count <= '0;
            informed   <= 1'b0;
        end else if (rising || falling) begin
            window <= window + 6'd1;
            if (window == 6'd63) begin
                informed   <= late_total >= 7'd16 && late_total <= 7'd48;
                late_count <= '0;
            end else begin
                late_count <= late_total;
            end
        end
    end

    // the last four moves of the gain all went the same way
    assign trending = moves_seen == 3'd4 && (moves == 4'b0000 || moves == 4'b1111);

endmodule
