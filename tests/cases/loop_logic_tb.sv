// ==============================================================================
// loop_logic_tb.sv  edge-by-edge trace of the loop logic
// ==============================================================================
`timescale 1ns/1ps

module loop_logic_tb;

    parameter int          EDGES    = 200;
    parameter logic [3:0]  N_INT    = 4'd7;
    parameter logic [15:0] FRAC     = 16'd63488;
    parameter logic [12:0] K_PRESET = 13'd5120;

    logic        ckdiv = 1'b0;
    logic        rst_n = 1'b1;
    logic [10:0] dout;

    loop_logic #(
        .N_INT    (N_INT),
        .FRAC     (FRAC),
        .K_PRESET (K_PRESET)
    ) dut (
        .din  ({rst_n, ckdiv}),
        .dout (dout)
    );

    // ckdiv 50 MHz, high 7.5 ns
    initial begin
        #5;
        forever begin
            ckdiv = 1'b1;
            #7.5 ckdiv = 1'b0;
            #12.5;
        end
    end

    // Reset is pulsed rather than held from time 0, because a variable that
    // starts low gives the flops no edge. Unknown bits print as x, which
    // the reader rejects.
    initial begin
        #1 rst_n = 1'b0;
        #2 $display("reset n %0d code %0d", dout[10:7], dout[6:0]);
        #10 rst_n = 1'b1;

        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            @(negedge ckdiv);
            #10 $display("edge %0d n %0d code %0d", edge_count, dout[10:7], dout[6:0]);
        end

        $display("done");
        $finish;
    end

endmodule
