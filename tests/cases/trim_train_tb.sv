// ==============================================================================
// trim_train_tb.sv  trim search against a replica ramp model
// ==============================================================================
`timescale 1ns/1ps

// The replica is late while trim lies below THRESHOLD. It starts on every
// other ref edge (PHASE picks which) with the trim it sees then, is judged on
// the next one, and late follows that judgement 0.2 ns after the edge. A
// pause of ref drops run after PAUSE_NS and restarts it when ref is back.
module trim_train_tb;

    parameter int  THRESHOLD = 11;
    parameter int  PHASE     = 0;
    parameter bit  OVERRIDE  = 1'b0;
    parameter real PAUSE_NS  = 0.0;
    parameter real GLITCH_NS = 0.0;

    logic       refclk      = 1'b0;
    logic       ref_reset_n = 1'b0;
    logic       run         = 1'b0;
    logic       judged      = 1'b0;
    logic       flip        = 1'b0;
    logic       late;
    logic [4:0] trim;
    logic       done;
    logic       fail;
    logic       running     = 1'b1;
    bit         judge       = 1'b0;
    int         started_with;

    trim_train dut (
        .refclk          (refclk),
        .ref_reset_n     (ref_reset_n),
        .run             (run),
        .late            (late),
        .override_enable (OVERRIDE),
        .override_value  (5'd7),
        .trim            (trim),
        .done            (done),
        .fail            (fail)
    );

    always begin
        #10;
        if (running) refclk = !refclk;
    end

    // ------------------------------------------------------------------------
    // replica on alternate periods
    // ------------------------------------------------------------------------
    initial judge = PHASE[0];

    always @(posedge refclk) begin
        if (judge) begin
            judged <= #0.2 (started_with < THRESHOLD);
        end else begin
            started_with = trim;
        end
        judge = !judge;
    end

    // An inverted late for one period disturbs one judgement.
    assign late = judged ^ flip;

    initial begin
        if (GLITCH_NS > 0.0) begin
            #(GLITCH_NS) flip = 1'b1;
            #20 flip = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    int ref_edges = 0;
    always @(posedge refclk) ref_edges++;

    initial begin
        #35 ref_reset_n = 1'b1;
        #40 run = 1'b1;
        if (PAUSE_NS > 0.0) begin
            #(PAUSE_NS);
            running = 1'b0;
            #100 run = 1'b0;
            #500 running = 1'b1;
            #100 run = 1'b1;
        end
        wait (done);
        $display("trim = %0d", trim);
        $display("fail = %0d", fail);
        $display("edges = %0d", ref_edges);
        run = 1'b0;
        #200;
        $display("held = %0d", trim);
        $display("done");
        $finish;
    end

    initial begin
        #20000 $display("timeout");
        $finish;
    end

endmodule
