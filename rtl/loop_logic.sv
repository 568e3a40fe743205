// ==============================================================================
// loop_logic.sv  loop logic for the closed-loop transistor run
// ==============================================================================
`timescale 1ns/1ps

// d_cosim maps its bridge vectors MSB first onto din and dout:
//   din  [1]    rst_n      dout [10:7] n[3:0]
//   din  [0]    ckdiv      dout [6:0]  code[6:0]
module loop_logic #(
    parameter logic [3:0]  N_INT    = 4'd7,
    parameter logic [15:0] FRAC     = 16'd63488,
    parameter logic [12:0] K_PRESET = 13'd5120
) (
    input  logic [1:0]  din,
    output logic [10:0] dout
);

    logic        ckdiv;
    logic        rst_n;
    logic [3:0]  n;
    logic [15:0] acc;
    logic [6:0]  code;

    assign rst_n = din[1];
    assign ckdiv = din[0];

    // fraction
    modulator fraction (
        .ckdiv  (ckdiv),
        .rst_n  (rst_n),
        .enable (1'b1),
        .align  (1'b0),
        .n_int  (N_INT),
        .frac   (FRAC),
        .n      (n),
        .acc    (acc)
    );

    // Both registers step on the same falling edge, so the code is taken
    // from the residue before the step. That is the residue of the count
    // that the next counter edge closes.
    dtc_code requantiser (
        .ckdiv   (ckdiv),
        .rst_n   (rst_n),
        .enable  (1'b1),
        .align   (1'b0),
        .dither  (2'd0),
        .gain    (K_PRESET),
        .residue (acc),
        .code    (code)
    );

    assign dout = {n, code};

endmodule
