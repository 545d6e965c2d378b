// Self-checking testbench of the SAR logic inside the converter model
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 62.5;
    localparam real HALF = PERIOD / 2.0;
    localparam real QUARTER = PERIOD / 4.0;
    localparam longint PERIOD_PS = 62500;
    localparam longint HALF_PS = PERIOD_PS / 2;
    localparam int CYCLES = 16;
    localparam real VCM = 0.9;
    localparam real LSB = 2.0 / 1024.0;
    localparam int RESETS = 6;
    localparam int SHOWN = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp = VCM, vinn = VCM;
    logic [9:0] data;
    logic       valid;

    jurvane_model dut (.*);

    always #(HALF) clk = ~clk;

    // Failures
    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("logic_bench: FAIL at %0.3f ns, %s: %s", $realtime, position(), what);
    endtask

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass)
            fail(what);
    endtask

    // Frame position
    // A run starts at the rising edge at which the synchroniser releases the
    // logic, and that edge begins cycle 0 of its first frame. Positions are
    // taken from the time alone, never from the logic's own counter.
    bit     checking = 1'b0;
    bit     running = 1'b0;
    longint origin_ps = 0;
    int     first_level = 0;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic int frame_at(input longint time_ps);
        return int'((time_ps - origin_ps) / (CYCLES * PERIOD_PS));
    endfunction

    function automatic int cycle_at(input longint time_ps);
        return int'(((time_ps - origin_ps) / PERIOD_PS) % CYCLES);
    endfunction

    function automatic bit second_half_at(input longint time_ps);
        return (time_ps - origin_ps) % PERIOD_PS >= HALF_PS;
    endfunction

    function automatic string position();
        longint time_ps;
        if (!running)
            return "in reset";
        time_ps = now_ps();
        if (second_half_at(time_ps))
            return $sformatf("frame %0d of the run, cycle %0d, second half", frame_at(time_ps),
                             cycle_at(time_ps));
        return $sformatf("frame %0d of the run, cycle %0d, first half", frame_at(time_ps),
                         cycle_at(time_ps));
    endfunction

    // Levels and their codes
    real levels [$];
    int  codes [$];
    int  planned;

    function automatic int quantize(input real difference);
        real code;
        code = $floor(difference / LSB + 512.0);
        if (code < 0.0)
            code = 0.0;
        if (code > 1023.0)
            code = 1023.0;
        return $rtoi(code);
    endfunction

    task automatic add_level(input real difference);
        levels.push_back(difference);
        codes.push_back(quantize(difference));
    endtask

    // A level sits a quarter, half or three quarters of an LSB into its code,
    // well clear of both transitions, so the ideal quantizer is exact.
    task automatic add_code(input int code, input real fraction);
        add_level((code - 512 + fraction) * LSB);
    endtask

    function automatic logic [9:0] code_of_frame(input int frame);
        int index;
        index = first_level + frame;
        if (frame < 0 || index >= codes.size())
            return 10'd0;
        return 10'(codes[index]);
    endfunction

    // Expected outputs
    localparam int SAMPLE = 0, PREAMP = 1, LATCH = 2, HOLD = 3, VALID = 4, DATA = 5;
    localparam int UP_P = 6, UP_N = 7;
    string names [8] = '{"sample", "preamp_en", "latch_clk", "hold_cm", "valid", "data",
                         "up_p", "up_n"};

    function automatic logic [9:0] reset_value(input int output_index);
        case (output_index)
            SAMPLE:  return 10'd1;
            HOLD:    return 10'h1ff;
            UP_P:    return 10'h1ff;
            default: return 10'd0;
        endcase
    endfunction

    // Capacitor 8 is released at the falling edge of cycle 6, and one more
    // capacitor at each falling edge after it, down to capacitor 0 in cycle 14.
    function automatic logic [8:0] released_at(input int cycle, input bit second_half);
        logic [8:0] released;
        int last_falling;
        released = '0;
        last_falling = second_half ? cycle : cycle - 1;
        for (int k = 0; k < 9; k++)
            if (last_falling >= 6 && k >= 14 - last_falling)
                released[k] = 1'b1;
        return released;
    endfunction

    // The locals are assigned apart from their declarations, because vvp 13
    // crashed on this function when they were initialised from function calls.
    function automatic logic [9:0] expected_at(input int output_index, input longint time_ps);
        int frame, cycle;
        bit second_half;
        frame = frame_at(time_ps);
        cycle = cycle_at(time_ps);
        second_half = second_half_at(time_ps);
        case (output_index)
            SAMPLE:  return 10'(cycle <= 4);
            PREAMP:  return 10'((cycle == 5 && second_half) || (cycle >= 6 && cycle <= 14)
                                || (cycle == 15 && !second_half));
            LATCH:   return 10'(cycle >= 6 && !second_half);
            HOLD:    return {1'b0, ~released_at(cycle, second_half)};
            VALID:   return 10'(frame >= 1 && cycle == 0);
            DATA:    return code_of_frame(frame - 1);
            default: return 10'd0;
        endcase
    endfunction

    // Edges
    // Outside reset every output changes only at a clock edge, and each edge
    // must land on the value expected for the half cycle that it starts, so a
    // glitch fails even when it is over within one time step. up_p and up_n
    // follow the decisions and may change only at falling edges.
    longint latch_rise_ps = 0;

    task automatic output_changed(input int output_index, input logic [9:0] value);
        longint time_ps, phase;

        if (!checking)
            return;
        if (rst_n !== 1'b1 || !running) begin
            check(rst_n === 1'b0 && value === reset_value(output_index),
                  $sformatf("%s changed to %0h while the logic was held in reset",
                            names[output_index], value));
            return;
        end

        time_ps = now_ps();
        phase = (time_ps - origin_ps) % PERIOD_PS;
        if (output_index == UP_P || output_index == UP_N) begin
            check(phase == HALF_PS, {names[output_index], " changed away from a falling clock edge"});
            return;
        end
        check(phase == 0 || phase == HALF_PS, {names[output_index], " changed away from a clock edge"});
        check(value === expected_at(output_index, time_ps),
              $sformatf("%s changed to %0h where %0h was expected", names[output_index], value,
                        expected_at(output_index, time_ps)));

        if (output_index == LATCH && value === 1'b1)
            latch_rise_ps = time_ps;
        if (output_index == LATCH && value === 1'b0)
            check(time_ps - latch_rise_ps == HALF_PS,
                  $sformatf("latch_clk pulse %0d ps wide", time_ps - latch_rise_ps));
    endtask

    always @(dut.sample)    output_changed(SAMPLE, 10'(dut.sample));
    always @(dut.preamp_en) output_changed(PREAMP, 10'(dut.preamp_en));
    always @(dut.latch_clk) output_changed(LATCH, 10'(dut.latch_clk));
    always @(dut.hold_cm)   output_changed(HOLD, 10'(dut.hold_cm));
    always @(valid)         output_changed(VALID, 10'(valid));
    always @(data)          output_changed(DATA, data);
    always @(dut.up_p)      output_changed(UP_P, 10'(dut.up_p));
    always @(dut.up_n)      output_changed(UP_N, 10'(dut.up_n));

    // Decisions
    // The comparator's answer in cycle c is taken at the falling edge that
    // ends its latch pulse, as bit 15 - c of the code.
    logic [9:0] decided = '0;

    int decision_cycle;

    always @(negedge clk)
        if (running) begin
            decision_cycle = cycle_at(now_ps());
            if (decision_cycle < 6)
                decided = '0;
            else
                decided[15 - decision_cycle] = dut.decision;
        end

    // Levels, in the middle of every half cycle
    int conversions = 0;
    int halves_checked = 0;

    task automatic check_levels();
        longint time_ps;
        int frame, cycle;
        bit second_half;
        logic [8:0] released, expected_bits;

        time_ps = now_ps();
        if (!running) begin
            check(dut.sample === 1'b1 && dut.preamp_en === 1'b0 && dut.latch_clk === 1'b0,
                  "sample, preamp_en or latch_clk not in the reset state");
            check(dut.hold_cm === 9'h1ff, $sformatf("hold_cm %h in reset", dut.hold_cm));
            check(valid === 1'b0, "valid high in reset");
            check(data === 10'd0, $sformatf("data %0d in reset", data));
            check(dut.up_n === 9'd0, $sformatf("up_n %h in reset", dut.up_n));
            check(dut.up_p === ~dut.up_n, "up_p is not the inverse of up_n");
            return;
        end

        frame = frame_at(time_ps);
        cycle = cycle_at(time_ps);
        second_half = second_half_at(time_ps);
        released = released_at(cycle, second_half);
        expected_bits = code_of_frame(frame) >> 1;

        check(dut.sample === expected_at(SAMPLE, time_ps), $sformatf("sample is %b", dut.sample));
        check(dut.preamp_en === expected_at(PREAMP, time_ps), $sformatf("preamp_en is %b", dut.preamp_en));
        check(dut.latch_clk === expected_at(LATCH, time_ps), $sformatf("latch_clk is %b", dut.latch_clk));
        check(dut.hold_cm === ~released, $sformatf("hold_cm is %h, expected %h", dut.hold_cm, ~released));
        check(valid === expected_at(VALID, time_ps), $sformatf("valid is %b", valid));
        check(data === expected_at(DATA, time_ps),
              $sformatf("data is %0d, expected %0d", data, expected_at(DATA, time_ps)));
        check(dut.up_p === ~dut.up_n, $sformatf("up_p %h is not the inverse of up_n %h", dut.up_p, dut.up_n));
        check((dut.up_n & released) === (expected_bits & released),
              $sformatf("up_n %h on released capacitors %h, expected %h", dut.up_n, released, expected_bits));
        check((dut.up_n & released) === (decided[9:1] & released),
              $sformatf("up_n %h on released capacitors %h, decided %h", dut.up_n, released, decided[9:1]));
        check(dut.decision !== 1'bx, "comparator output unknown");

        halves_checked++;
        if (frame >= 1 && cycle == 0 && !second_half)
            conversions++;
    endtask

    always @(clk) begin
        #(QUARTER);
        if (checking)
            check_levels();
    end

    // Stimulus
    task automatic set_input(input real difference);
        vinp = VCM + difference / 2.0;
        vinn = VCM - difference / 2.0;
    endtask

    task automatic assert_reset();
        running = 1'b0;
        rst_n = 1'b0;
    endtask

    // The release lies at least 1.3 ns after a rising edge and well before the
    // next one, so the synchroniser's first stage takes it at that next edge.
    task automatic release_reset(input int cycles, input real offset, input int level);
        repeat (cycles) @(posedge clk);
        #(offset) rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        origin_ps = now_ps();
        first_level = level;
        running = 1'b1;
    endtask

    int seed = 11;

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Resets, one at a random level in each of RESETS stretches of the list
    int reset_level [RESETS], reset_cycle [RESETS], reset_half [RESETS], reset_hold [RESETS];
    real reset_offset [RESETS], release_offset [RESETS];

    real beyond [6] = '{-1.2, -1.1, -1.01, 1.01, 1.1, 1.2};

    initial begin
        int next_reset, level, stretch;

        if (!$value$plusargs("conversions=%d", planned)) begin
            $display("logic_bench: no +conversions=N");
            $fatal(1);
        end

        // Beyond full scale, and at the end codes
        foreach (beyond[i])
            add_level(beyond[i]);
        add_code(0, 0.25);
        add_code(0, 0.75);
        add_code(1, 0.5);
        add_code(2, 0.25);
        add_code(1021, 0.75);
        add_code(1022, 0.5);
        add_code(1023, 0.25);
        add_code(1023, 0.75);

        // Mid-scale, and the carries into 128, 256, 384, 512, 640, 768 and 896
        for (int carry = 128; carry <= 896; carry += 128) begin
            add_code(carry - 2, 0.5);
            add_code(carry - 1, 0.25);
            add_code(carry - 1, 0.75);
            add_code(carry, 0.25);
            add_code(carry, 0.75);
            add_code(carry + 1, 0.5);
        end

        if (planned < levels.size() + 100) begin
            $display("logic_bench: +conversions=%0d leaves fewer than 100 random levels", planned);
            $fatal(1);
        end
        while (levels.size() < planned)
            add_code(pick(1024), 0.25 * (1 + pick(3)));

        stretch = (planned - 4) / RESETS;
        for (int r = 0; r < RESETS; r++) begin
            reset_level[r] = 2 + r * stretch + pick(stretch);
            reset_cycle[r] = pick(CYCLES);
            reset_half[r] = pick(2);
            reset_offset[r] = 17.3 + pick(13);
            reset_hold[r] = 1 + pick(3);
            release_offset[r] = 1.3 + pick(60);
        end

        // Power-up reset, away from the clock edges
        next_reset = 0;
        level = 0;
        #1.1;
        checking = 1'b1;
        assert_reset();
        release_reset(3, 20.3, level);

        while (level < planned) begin
            #10 set_input(levels[level]);

            if (next_reset < RESETS && reset_level[next_reset] == level) begin
                #(reset_cycle[next_reset] * PERIOD + reset_half[next_reset] * HALF
                  + reset_offset[next_reset] - 10.0);
                $display("logic_bench: reset asserted at %0.3f ns, %s, level %0d", $realtime,
                         position(), level);
                assert_reset();
                release_reset(reset_hold[next_reset], release_offset[next_reset], level);
                next_reset++;
            end else begin
                repeat (CYCLES) @(posedge clk);
                level++;
            end
        end

        // The last code comes out in cycle 0 of the frame after its own
        #(QUARTER + 1.0);

        if (next_reset != RESETS)
            fail($sformatf("%0d of %0d resets applied", next_reset, RESETS));
        if (conversions != planned)
            fail($sformatf("%0d of %0d conversions checked", conversions, planned));
        if (halves_checked < planned * 2 * CYCLES)
            fail($sformatf("%0d half cycles checked, fewer than %0d", halves_checked, planned * 2 * CYCLES));

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
