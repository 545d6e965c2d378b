// Reset bench of sar_logic: unknown output bits in reset and after release
`timescale 1ns / 1ps

module logic_reset_bench;

    localparam real PERIOD = 62.5;
    localparam int CYCLES_AFTER_RELEASE = 40;
    localparam int OUTPUT_BITS = 41;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
    logic       sample, preamp_en, latch_clk, valid;
    logic [8:0] hold_cm, up_p, up_n;
    logic [9:0] data;

    sar_logic dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // Comparator with fixed-seed decisions
    int seed = 5;

    always @(posedge latch_clk) begin
        #2;
        decision = 1'($random(seed));
    end

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {sample, preamp_en, latch_clk, hold_cm, up_p, up_n, data, valid};
    endfunction

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
        logic [OUTPUT_BITS-1:0] bits = outputs();
        logic [OUTPUT_BITS-1:0] unknown;
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown[i] = $isunknown(bits[i]);
        return unknown;
    endfunction

    // Sampling every nanosecond, half-way between the clock edges' grid
    logic [OUTPUT_BITS-1:0] unknown_in_reset = '0;
    logic [OUTPUT_BITS-1:0] unknown_after_release = '0;
    bit in_reset_window = 1'b0;
    bit after_release_window = 1'b0;
    int reset_samples = 0;
    int release_samples = 0;

    initial begin
        #0.5;
        forever begin
            if (in_reset_window) begin
                unknown_in_reset |= unknown_bits();
                reset_samples++;
            end
            if (after_release_window) begin
                unknown_after_release |= unknown_bits();
                release_samples++;
            end
            #1;
        end
    end

    function automatic int count_ones(input logic [OUTPUT_BITS-1:0] bits);
        int ones = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            ones += (bits[i] === 1'b1);
        return ones;
    endfunction

    initial begin
        // Before the first rising edge every output but latch_clk comes
        // from a register that has not been clocked or reset. A known bit
        // here means the RTL gives a register a starting value, which would
        // hide a missing reset.
        #20;
        if (count_ones(unknown_bits()) != OUTPUT_BITS - 1 || latch_clk !== 1'b0)
            $fatal(1, "logic_reset: %0d output bits besides latch_clk are known before the first clock edge",
                   OUTPUT_BITS - 1 - count_ones(unknown_bits()));

        // Asynchronous assert in the high half of the third cycle
        #150 rst_n = 1'b0;

        // The clock gate's latch takes its reset enable in the next low half
        @(negedge clk);
        #1 in_reset_window = 1'b1;
        repeat (4) @(posedge clk);

        // Release in a low half, then through the synchroniser
        @(negedge clk);
        #17 rst_n = 1'b1;
        in_reset_window = 1'b0;
        after_release_window = 1'b1;
        repeat (CYCLES_AFTER_RELEASE) @(posedge clk);
        after_release_window = 1'b0;

        $display("reset_samples = %0d", reset_samples);
        $display("release_samples = %0d", release_samples);
        $display("unknown_outputs_in_reset = %0d", count_ones(unknown_in_reset));
        $display("unknown_outputs_after_release = %0d", count_ones(unknown_after_release));
        $display("unknown_outputs = %0d", count_ones(unknown_in_reset | unknown_after_release));
        $finish;
    end

endmodule
