// sar_logic with its ports packed for d_cosim
//
// vlnggen reorders separate ports, so the logic is reached through one input
// and one output vector. d_cosim connects its first port to the most
// significant bit of each vector.
//
//   inputs   2 clk, 1 rst_n, 0 decision
//   outputs  31 sample, 30 preamp_en, 29 latch_clk, 28:20 hold_cm[8:0],
//            19:11 up_n[8:0], 10:1 data[9:0], 0 valid
//
// up_p is left out because the d_cosim shim drops bits above 31 of an output
// vector. The subcircuit rebuilds it from up_n through a bridge with swapped
// levels, as sar_logic makes it from the same register with inverters.

module sar_logic_cosim (
    input  logic [2:0]  inputs,
    output logic [31:0] outputs
);

    logic       sample, preamp_en, latch_clk, valid;
    logic [8:0] hold_cm, up_n;
    logic [9:0] data;

    sar_logic logic_core (
        .clk       (inputs[2]),
        .rst_n     (inputs[1]),
        .decision  (inputs[0]),
        .sample    (sample),
        .preamp_en (preamp_en),
        .latch_clk (latch_clk),
        .hold_cm   (hold_cm),
        .up_p      (),
        .up_n      (up_n),
        .data      (data),
        .valid     (valid)
    );

    assign outputs = {sample, preamp_en, latch_clk, hold_cm, up_n, data, valid};

endmodule
