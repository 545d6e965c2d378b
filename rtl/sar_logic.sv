// Sequencer and successive approximation register of the SAR converter.
// A free-running 4-bit counter splits each conversion into 16 clock cycles:
// the array tracks in cycles 0 to 4, holds at the rising edge of cycle 5
// and the comparator decides one bit in each of cycles 6 to 15. Rising edges step the counter, sample and the
// output code, and falling edges take each decision and release the matching
// capacitor from vcm, so the array has the low half of a cycle to settle.

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       sample,
    output logic       preamp_en,
    output logic       latch_clk,
    output logic [8:0] hold_cm,
    output logic [8:0] up_p,
    output logic [8:0] up_n,
    output logic [9:0] data,
    output logic       valid
);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [3:0] count;
    logic       hold;
    logic [9:0] result;
    logic [8:0] released;
    logic       latch_en;

    // Rising-edge registers

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= 4'd0;
            hold  <= 1'b0;
            valid <= 1'b0;
            data  <= 10'd0;
        end else begin
            count <= count + 4'd1;
            hold  <= (count >= 4'd4) && (count != 4'd15);
            valid <= (count == 4'd15);
            if (count == 4'd15)
                data <= result;
        end

    // Falling-edge registers

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            preamp_en <= 1'b0;
            latch_en  <= 1'b0;
            result    <= 10'd0;
            released  <= 9'd0;
        end else begin
            preamp_en <= (count >= 4'd5) && (count <= 4'd14);
            latch_en  <= (count >= 4'd5) && (count <= 4'd14);

            if (!hold) begin
                result   <= 10'd0;
                released <= 9'd0;
            end

            // Cycle 6 decides bit 9 and moves capacitor 8
            for (int i = 0; i < 10; i++)
                if (count == 4'(15 - i))
                    result[i] <= decision;

            for (int i = 0; i < 9; i++)
                if (count == 4'(14 - i))
                    released[i] <= 1'b1;
        end

    // latch_en changes just after a falling edge, while the gate's latch is
    // open, so latch_clk is exactly the high half of each enabled cycle.
    clock_gate latch_gate (
        .clock       (clk),
        .enable      (latch_en),
        .gated_clock (latch_clk)
    );

    // Every register resets to zero, which is also where Verilator starts,
    // so the cosim outputs are in the reset state before the first clock edge.
    assign sample  = ~hold;
    assign hold_cm = ~released | {9{sample}};

    // Capacitor k follows bit k + 1, and a 1 takes the n side up
    assign up_n = result[9:1];
    assign up_p = ~result[9:1];

endmodule
