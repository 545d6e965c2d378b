// Glitch-free clock gate: enable latched while the clock is low, then ANDed

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated_clock)
    );
`else
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule
