// ==============================================================================
// fulcrum_loop_tb.sv  fulcrum_logic around a behavioural loop
// ==============================================================================
`timescale 1ns/1ps

// Phase-domain stand-in for the core: a linear oscillator per band, a tristate
// PFD with lim and wide, a pump with R1 as a phase kick and C1 as an
// integrator clamped to its compliance, a DTC of fixed LSB, the pre ladder as
// an RC, and a counter whose sync waits for ref plus 2.5 ckp periods. It
// exercises the sequence, not the loop figures.
module fulcrum_loop_tb;

    parameter int  N_INT     = 7;
    parameter int  FRAC      = 63488;
    parameter real LSB_NS    = 0.030;
    parameter real OFFSET_NS = 0.0;
    parameter real STOP_NS   = 0.0;
    parameter real GAP_NS    = 0.0;
    parameter real END_NS    = 60000.0;
    parameter int  LMS_WORD  = 16'h2000 | 5632;
    parameter int  OVERRIDE  = 16'h0088;
    parameter real WRITE_NS  = 0.0;
    parameter int  NEXT_FRAC = 32768;

    // ------------------------------------------------------------------------
    // core model constants
    // ------------------------------------------------------------------------
    localparam real BAND_BASE_GHZ = 0.480;
    localparam real BAND_STEP_GHZ = 0.042;
    localparam real KVCO_GHZ_V    = 0.250;
    localparam real R1_OHM        = 16.0e3;
    localparam real C1_F          = 50.0e-12;
    localparam real DTC_T0_NS     = 0.5;
    localparam real WIDE_NS       = 0.8;
    localparam real LIMIT_NS      = 2.0;
    localparam real LADDER_TAU_NS = 150.0;
    localparam real VCTRL_MIN     = 0.2;
    localparam real VCTRL_MAX     = 1.0;

    logic        refclk = 1'b0;
    logic        ckdiv  = 1'b0;
    logic        rst_n  = 1'b1;
    logic        wide   = 1'b0;
    logic        bbq    = 1'b0;
    logic        late   = 1'b0;
    logic        reg_write      = 1'b0;
    logic [3:0]  reg_address    = 4'h0;
    logic [15:0] reg_write_data = 16'h0000;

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
    logic [4:0]  trim;
    logic [2:0]  m;
    logic        mld;
    logic        oe;
    logic        lock;
    logic        ref_lost;

    fulcrum_logic dut (.*);

    // ------------------------------------------------------------------------
    // DTC replica
    // ------------------------------------------------------------------------
    // Judged on every ref edge, late while trim is below TRIM_TARGET, so the
    // search ends at TRIM_TARGET - 1. The DTC's LSB does not follow trim here.
    localparam int TRIM_TARGET = 14;

    always @(posedge refclk) late <= #0.2 (trim < TRIM_TARGET);

    // ------------------------------------------------------------------------
    // oscillator phase
    // ------------------------------------------------------------------------
    real  vctrl      = 0.6;
    real  frequency  = 0.0;
    real  phase      = 0.0;
    real  phase_time = 0.0;
    event retune;

    function automatic real band_frequency(input int band, input real voltage);
        return BAND_BASE_GHZ + BAND_STEP_GHZ * band + KVCO_GHZ_V * (voltage - 0.6);
    endfunction

    task automatic advance();
        phase      = phase + frequency * ($realtime - phase_time);
        phase_time = $realtime;
    endtask

    task automatic set_frequency();
        advance();
        frequency = band_frequency(bnd, vctrl);
        -> retune;
    endtask

    task automatic wait_phase(input real target);
        forever begin
            advance();
            if ((target - phase) / frequency < 0.001) return;
            fork
                #((target - phase) / frequency);
                @(retune);
            join_any
            disable fork;
        end
    endtask

    initial begin
        #0.5 set_frequency();
    end

    always @(bnd) set_frequency();

    // pre ladder
    always #10 begin
        if (pre != 4'd0) begin
            vctrl = vctrl + (pre * 1.2 / 16.0 - vctrl) * (1.0 - $exp(-10.0 / LADDER_TAU_NS));
            set_frequency();
        end
    end

    // ------------------------------------------------------------------------
    // reference with an optional outage
    // ------------------------------------------------------------------------
    real last_ref = -1.0;

    initial begin
        #3;
        forever begin
            if (!(GAP_NS > 0.0 && $realtime >= STOP_NS && $realtime < STOP_NS + GAP_NS)) begin
                refclk = 1'b1;
                last_ref = $realtime;
                pfd_edge(1'b1);
            end
            #10 refclk = 1'b0;
            #10;
        end
    end

    // ------------------------------------------------------------------------
    // PFD, pump and bbpd
    // ------------------------------------------------------------------------
    logic up_on = 1'b0;
    logic dn_on = 1'b0;
    real  up_start;
    real  dn_start;
    real  last_error;

    task automatic close(input real error);
        real clipped;
        real current;
        up_on = 1'b0;
        dn_on = 1'b0;
        wide  = error > WIDE_NS || error < -WIDE_NS;
        last_error = error;
        clipped = error;
        if (limit && clipped > LIMIT_NS)  clipped = LIMIT_NS;
        if (limit && clipped < -LIMIT_NS) clipped = -LIMIT_NS;
        if (pump_enable) begin
            current = 10.0e-6 * (1.22 ** icp);
            advance();
            phase = phase + KVCO_GHZ_V * 1.0e9 * current * R1_OHM * clipped * 1.0e-9;
            vctrl = vctrl + current * clipped * 1.0e-9 / C1_F;
            if (vctrl < VCTRL_MIN) vctrl = VCTRL_MIN;
            if (vctrl > VCTRL_MAX) vctrl = VCTRL_MAX;
            set_frequency();
        end
    endtask

    task automatic pfd_edge(input logic from_ref);
        if (pfd_reset) begin
            up_on = 1'b0;
            dn_on = 1'b0;
            wide  = 1'b0;
        end else if (from_ref) begin
            if (dn_on)       close(-($realtime - dn_start));
            else if (!up_on) begin up_on = 1'b1; up_start = $realtime; end
        end else begin
            bbq = up_on && $realtime - up_start + OFFSET_NS > 0.0;
            if (up_on)       close($realtime - up_start);
            else if (!dn_on) begin dn_on = 1'b1; dn_start = $realtime; end
        end
    endtask

    // ------------------------------------------------------------------------
    // counter and DTC
    // ------------------------------------------------------------------------
    initial begin
        real  reload_phase;
        real  start_phase;
        int   count;
        int   fired;
        #1;
        forever begin
            advance();
            reload_phase = phase;
            count = n;
            fired = code;
            ckdiv = 1'b1;
            fork
                begin
                    #(DTC_T0_NS + fired * LSB_NS);
                    pfd_edge(1'b0);
                end
            join_none

            // sync holds the counter in reload until ref, then two flops on
            // ckp, or for at most 16 ckp periods
            if (sync) begin
                fork
                    @(posedge refclk);
                    wait_phase(reload_phase + 32.0);
                join_any
                disable fork;
                advance();
                start_phase = (phase + 5.0 < reload_phase + 32.0) ? phase + 5.0 : reload_phase + 32.0;
            end else begin
                start_phase = reload_phase;
            end

            wait_phase((start_phase > reload_phase + 6.0) ? start_phase : reload_phase + 6.0);
            ckdiv = 1'b0;
            wait_phase(start_phase + 2.0 * count);
        end
    end

    // ------------------------------------------------------------------------
    // stimulus and report
    // ------------------------------------------------------------------------
    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge refclk);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge refclk);
        reg_write   = 1'b0;
        reg_address = 4'h8;
    endtask

    logic [2:0] state_seen = 3'd7;

    always @(negedge ckdiv) begin
        if (dut.control.state != state_seen) begin
            $display("time %0.0f state %0d bnd %0d icp %0d pre %0d gain %0d vctrl %0.3f lock %0d lms_fail %0d",
                     $realtime, dut.control.state, bnd, icp, pre, dut.gain, vctrl, lock,
                     dut.lms_fail);
            state_seen = dut.control.state;
        end
    end

    always @(posedge lock)     $display("time %0.0f lock 1 gain %0d", $realtime, dut.gain);
    always @(negedge lock)     $display("time %0.0f lock 0", $realtime);
    always @(posedge ref_lost) $display("time %0.0f ref_lost 1", $realtime);
    always @(pre) if (dut.control.state == 3'd6) $display("time %0.0f pre %0d", $realtime, pre);
    always @(negedge ref_lost) $display("time %0.0f ref_lost 0", $realtime);

    initial begin
        #2 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100;
        write(4'h1, FRAC);
        write(4'h2, N_INT);
        write(4'h4, LMS_WORD);
        write(4'h5, OVERRIDE);
        write(4'h0, 16'h0011);

        // a second channel on the same N_int
        if (WRITE_NS > 0.0) begin
            #(WRITE_NS - $realtime);
            write(4'h1, NEXT_FRAC);
            write(4'h2, N_INT);
        end

        #(END_NS - $realtime);
        $display("end %0.0f state %0d bnd %0d icp %0d tap %0d gain %0d target %0d lock %0d lms_fail %0d acquire_fail %0d error %0.3f",
                 $realtime, dut.control.state, bnd, icp, dut.control.tap, dut.gain,
                 $rtoi(64.0 * 20.0 / (N_INT + FRAC / 65536.0) / LSB_NS + 0.5),
                 lock, dut.lms_fail, dut.acquire_fail, last_error);
        $finish;
    end

endmodule
