// ==============================================================================
// settle_logic.sv  loop logic with a behavioural feedback counter
// ==============================================================================
`timescale 1ns/1ps

// The oscillator and the dividers are behavioural in the settling run, so
// the counter is a phase target (in ckp periods) that an analog comparator
// window turns into the reload pulse. It has a reset of its own (start_n),
// so it counts n = N_INT while the loop logic is still held in reset.
//   din  [2] start_n   [1] rst_n   [0] ckdiv
//   dout [22:11] rise target   [10:7] n   [6:0] code
module settle_logic #(
    parameter logic [3:0]  N_INT    = 4'd7,
    parameter logic [15:0] FRAC     = 16'd63488,
    parameter logic [12:0] K_PRESET = 13'd5120
) (
    input  logic [2:0]  din,
    output logic [22:0] dout
);

    logic [10:0] core_out;
    logic [11:0] rise_target;
    logic        start_n;
    logic        ckdiv;

    assign start_n = din[2];
    assign ckdiv   = din[0];

    // product logic, unchanged
    loop_logic #(.N_INT(N_INT), .FRAC(FRAC), .K_PRESET(K_PRESET)) core (
        .din  (din[1:0]),
        .dout (core_out)
    );

    // The count that the reload just started is n as it was before this
    // edge, because the modulator steps on the same falling edge.
    always @(negedge ckdiv or negedge start_n) begin
        if (!start_n) rise_target <= {8'd0, N_INT};
        else          rise_target <= rise_target + {8'd0, core_out[10:7]};
    end

    assign dout = {rise_target, core_out};

endmodule
