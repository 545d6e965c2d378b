// Self-checking testbench for sar_logic with a behavioural array and comparator
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 62.5;
    localparam real HALF = PERIOD / 2.0;
    localparam int RANDOM_CODES = 50;
    localparam int CODES = 10 + RANDOM_CODES;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       decision = 1'b0;
    logic       sample, preamp_en, latch_clk, valid;
    logic [8:0] hold_cm, up_p, up_n;
    logic [9:0] data;

    sar_logic dut (.*);

    always #(HALF) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Stimulus codes
    int codes [CODES];
    int edge_codes [10] = '{0, 1, 255, 256, 511, 512, 767, 768, 1022, 1023};
    int seed = 17;

    initial begin
        for (int i = 0; i < 10; i++)
            codes[i] = edge_codes[i];
        for (int i = 10; i < CODES; i++)
            codes[i] = $unsigned($random(seed)) % 1024;
    end

    // Behavioural array and comparator
    // The input and the DAC are in LSB units about mid-scale, and the input
    // sits at the centre of its code. Each side moves by half the capacitor's
    // weight, so a swapped up_p or up_n shows up as a wrong code.
    real input_lsb = 0.5;
    real held_lsb = 0.5;

    always @(negedge sample) held_lsb = input_lsb;

    function automatic real top_difference();
        real difference = held_lsb;
        for (int i = 0; i < 9; i++)
            if (!hold_cm[i])
                difference += ((up_p[i] ? 0.5 : -0.5) - (up_n[i] ? 0.5 : -0.5)) * (1 << i);
        return difference;
    endfunction

    always @(posedge latch_clk) begin
        #3;
        decision = top_difference() > 0.0;
    end

    function automatic void set_input(input int code);
        input_lsb = code - 512 + 0.5;
    endfunction

    // Latch clock shape
    realtime latch_rise;
    int latch_pulses = 0;

    always @(posedge latch_clk) begin
        latch_rise = $realtime;
        latch_pulses++;
        #0.001 check(clk === 1'b1, "latch_clk rose away from a rising clk edge");
    end

    // A reset may cut a pulse short
    always @(negedge latch_clk)
        if (rst_n === 1'b1) begin
            check($realtime - latch_rise == HALF, "latch_clk pulse is not half a cycle wide");
            #0.001 check(clk === 1'b0, "latch_clk fell away from a falling clk edge");
        end

    // Expected state, per cycle and half
    int edges_since_release = 0;
    int cycle = 0;
    bit converting = 1'b0;
    logic [9:0] code_in_conversion = '0;
    logic [9:0] expected_data = '0;

    function automatic bit outputs_known();
        return (^{sample, preamp_en, latch_clk, hold_cm, up_p, up_n, data, valid}) !== 1'bx;
    endfunction

    // The clock gate holds its enable while clk is high, so a reset in the
    // high half of a latch cycle lets that one pulse run to the falling edge.
    task automatic check_tracking_reset(input string when, input bit pulse_may_finish = 1'b0);
        check(outputs_known(), {"unknown output ", when});
        check(sample === 1'b1 && preamp_en === 1'b0 && valid === 1'b0,
              {"control outputs not in tracking state ", when});
        check(latch_clk === 1'b0 || (pulse_may_finish && clk === 1'b1), {"latch_clk high ", when});
        check(hold_cm === 9'h1ff, {"hold_cm not all high ", when});
        check(data === 10'd0, {"data not cleared ", when});
        check(up_p === ~up_n, {"up_p is not the inverse of up_n ", when});
    endtask

    task automatic check_half(input int k, input bit second_half);
        logic [8:0] expected_hold = 9'h1ff;
        int last_release = second_half ? k : k - 1;
        string where = $sformatf("in cycle %0d, first half", k);

        if (second_half)
            where = $sformatf("in cycle %0d, second half", k);

        for (int i = 0; i < 9; i++)
            if (converting && last_release >= 6 && i >= 14 - last_release)
                expected_hold[i] = 1'b0;

        check(outputs_known(), {"unknown output ", where});
        check(sample === (k <= 4), {"sample wrong ", where});
        check(preamp_en === (second_half ? (k >= 5 && k <= 14) : (k >= 6)), {"preamp_en wrong ", where});
        check(latch_clk === (!second_half && k >= 6), {"latch_clk wrong ", where});
        check(valid === (k == 0 && edges_since_release >= 18), {"valid wrong ", where});
        check(hold_cm === expected_hold, {"hold_cm release order wrong ", where});
        check(up_p === ~up_n, {"up_p is not the inverse of up_n ", where});
        check(data === expected_data, {"data changed outside cycle 0 ", where});
        for (int i = 0; i < 9; i++)
            if (!expected_hold[i])
                check(up_n[i] === code_in_conversion[i + 1], {$sformatf("up_n[%0d] wrong ", i), where});
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1)
            edges_since_release++;
        if (edges_since_release >= 2)
            cycle = (edges_since_release - 2) % 16;
        if (edges_since_release >= 2) begin
            #5 check_half(cycle, 1'b0);
        end else begin
            #5 check_tracking_reset("before the synchroniser releases");
        end
    end

    always @(negedge clk) begin
        if (edges_since_release >= 2) begin
            #5 check_half(cycle, 1'b1);
        end else begin
            #5 check_tracking_reset("before the synchroniser releases");
        end
    end

    // Codes and valid
    task automatic convert(input int code, input bit first_after_reset = 1'b0);
        int latch_before;

        set_input(code);
        code_in_conversion = code;
        latch_before = latch_pulses;
        @(posedge valid);
        if (first_after_reset)
            check(edges_since_release == 18, $sformatf("first valid %0d edges after release", edges_since_release));
        #1;
        check(latch_pulses - latch_before == 10, $sformatf("%0d latch pulses for code %0d", latch_pulses - latch_before, code));
        check(data === 10'(code), $sformatf("code %0d read as %0d", code, data));
        expected_data = data;
    endtask

    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        edges_since_release = 0;
        converting = 1'b0;
        expected_data = '0;
        #1 check_tracking_reset("1 ns into reset", 1'b1);
        repeat (cycles) @(negedge clk);
        #10 rst_n = 1'b1;
        converting = 1'b1;
    endtask

    initial begin
        rst_n = 1'b0;
        #0.5 check_tracking_reset("at time zero");
        reset_for(3);

        for (int i = 0; i < CODES; i++)
            convert(codes[i], i == 0);

        // Reset in the middle of a conversion
        set_input(700);
        code_in_conversion = 700;
        repeat (10) @(posedge clk);
        #7 reset_for(2);
        convert(300, 1'b1);
        convert(700);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sar_logic_tb failed");
        $finish;
    end

    // Runaway guard, by edges
    initial begin
        repeat (20 * 16 * (CODES + 8)) @(posedge clk);
        $display("FAIL: testbench did not finish");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sar_logic_tb stalled");
    end

endmodule
