// ==============================================================================
// fulcrum_cosim_tb.sv  start in track and edge trace of fulcrum_cosim
// ==============================================================================
`timescale 1ns/1ps

module fulcrum_cosim_tb;

    parameter int          EDGES    = 200;
    parameter logic [3:0]  N_INT    = 4'd7;
    parameter logic [15:0] FRAC     = 16'd63488;
    parameter logic [12:0] K_PRESET = 13'd5120;
    parameter logic [3:0]  BAND     = 4'd11;
    parameter logic [2:0]  ICP      = 3'd5;
    parameter logic [2:0]  M        = 3'd3;
    parameter logic        BBQ      = 1'b0;

    logic        rst_n  = 1'b1;
    logic        refclk = 1'b0;
    logic        ckdiv  = 1'b0;
    logic [31:0] dout;
    logic [22:0] status;
    int          ref_cycles = 0;

    fulcrum_cosim #(
        .N_INT    (N_INT),
        .FRAC     (FRAC),
        .K_PRESET (K_PRESET),
        .BAND     (BAND),
        .ICP      (ICP),
        .M        (M)
    ) dut (
        .din    ({rst_n, refclk, ckdiv, 1'b0, BBQ, 1'b0}),
        .dout   (dout),
        .status (status)
    );

    // ref 50 MHz; ckdiv 50 MHz, high 7.5 ns, rising 2 ns before ref
    initial forever #10 refclk = !refclk;

    initial begin
        #8;
        forever begin
            ckdiv = 1'b1;
            #7.5 ckdiv = 1'b0;
            #12.5;
        end
    end

    always @(posedge refclk) if (rst_n) ref_cycles++;

    // Reset is pulsed rather than held from time 0, because a variable that
    // starts low gives the flops no edge.
    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;

        @(posedge dout[30]);
        $display("track %0d bnd %0d icp %0d", ref_cycles, dout[19:16], dout[22:20]);
        #10 $display("edge 0 n %0d code %0d", dout[15:12], dout[11:5]);

        for (int edge_count = 1; edge_count < EDGES; edge_count++) begin
            @(negedge ckdiv);
            #10 $display("edge %0d n %0d code %0d", edge_count, dout[15:12], dout[11:5]);
        end

        $display("m %0d oe %0d lock %0d limit %0d", dout[4:2], dout[0], status[17], dout[28]);
        $display("done");
        $finish;
    end

endmodule
