// Real-number model of the Jurvane converter around its own SAR logic.
// Each side's top plate tracks its input through the sampler's level-dependent
// time constant, is held with kT/C noise and the front end's residue term when
// sample falls, and then moves by the measured weight of every capacitor that
// the logic releases. The comparator weighs the plates' difference against its
// offset with noise added and answers after its decision time, and an answer
// that comes after latch_clk falls is never made, so the register takes the
// previous decision again.
`timescale 1ns / 1ps

module jurvane_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] data,
    output logic       valid
);

    localparam int BITS = 9;
    localparam int MAX_POINTS = 32;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = 273.15;
    localparam real NS = 1.0e-9;

    // A decision must be at the register's input this long before latch_clk
    // falls, the setup time of a sky130_fd_sc_hd flip-flop at the slow corner.
    localparam real SETUP_NS = 0.2;

    // Logic
    logic            decision = 1'b0;
    logic            sample, preamp_en, latch_clk;
    logic [BITS-1:0] hold_cm, up_p, up_n;

    sar_logic logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .decision  (decision),
        .sample    (sample),
        .preamp_en (preamp_en),
        .latch_clk (latch_clk),
        .hold_cm   (hold_cm),
        .up_p      (up_p),
        .up_n      (up_n),
        .data      (data),
        .valid     (valid)
    );

    // Parameters from the block simulations
    localparam int P = 0, N = 1;
    localparam int TAU_P = 0, TAU_N = 1, RESIDUE = 2;
    localparam int SCALARS = 11;

    real vrefp, vcm, vrefn, temperature;
    real cap [2];
    real weight [2][BITS], settle [2][BITS];
    real offset, noise, decision_time, regeneration, decision_floor;
    real table_level [3][MAX_POINTS], table_value [3][MAX_POINTS];
    int  table_points [3];

    int  scalar_seen [SCALARS];
    int  weight_seen [2][BITS], settle_seen [2][BITS];

    bit  noisy = 1'b1;
    int  seed = 1;

    function automatic void fail(input string message);
        $display("jurvane_model: %s", message);
        $fatal(1);
    endfunction

    // Icarus can't take a string as a case expression, so names are looked up
    string scalar_names [SCALARS] = '{"vrefp", "vcm", "vrefn", "temperature", "cap_p", "cap_n",
                                     "offset", "noise", "decision_time", "regeneration",
                                     "decision_floor"};

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (name == scalar_names[i])
                return i;
        return -1;
    endfunction

    function automatic void set_scalar(input int index, input real value);
        case (index)
            0:  vrefp = value;
            1:  vcm = value;
            2:  vrefn = value;
            3:  temperature = value;
            4:  cap[P] = value;
            5:  cap[N] = value;
            6:  offset = value;
            7:  noise = value;
            8:  decision_time = value;
            9:  regeneration = value;
            default: decision_floor = value;
        endcase
        scalar_seen[index]++;
    endfunction

    function automatic void add_point(input int table_index, input real level, input real value);
        int count;
        count = table_points[table_index];
        if (count == MAX_POINTS)
            fail($sformatf("more than %0d points in table %0d", MAX_POINTS, table_index));
        if (count > 0 && level <= table_level[table_index][count-1])
            fail($sformatf("table %0d: levels are not rising at %g", table_index, level));
        table_level[table_index][count] = level;
        table_value[table_index][count] = value;
        table_points[table_index] = count + 1;
    endfunction

    // Parameter file
    // Every line is 'name value', 'name bit value' for the per-bit lists or
    // 'name level value' for the tables. Anything else stops the run.
    task automatic read_parameters(input string path);
        int    file, index, side;
        string line, name, extra;
        real   first, second;

        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
                continue;
            side = name.substr(name.len() - 1, name.len() - 1) == "n" ? N : P;
            if (name == "weight_p" || name == "weight_n" || name == "settle_p" || name == "settle_n") begin
                if ($sscanf(line, "%s %d %f %s", name, index, first, extra) != 3
                    || index < 0 || index >= BITS)
                    fail({"garbled line: ", line});
                if (name.substr(0, 5) == "weight") begin
                    weight[side][index] = first;
                    weight_seen[side][index]++;
                end else begin
                    settle[side][index] = first;
                    settle_seen[side][index]++;
                end
            end else if (name == "tau_p" || name == "tau_n" || name == "residue") begin
                if ($sscanf(line, "%s %f %f %s", name, first, second, extra) != 3)
                    fail({"garbled line: ", line});
                add_point(name == "tau_p" ? TAU_P : name == "tau_n" ? TAU_N : RESIDUE, first, second);
            end else begin
                index = scalar_index(name);
                if (index < 0)
                    fail({"unknown parameter in line: ", line});
                if ($sscanf(line, "%s %f %s", name, first, extra) != 2)
                    fail({"garbled line: ", line});
                set_scalar(index, first);
            end
        end
        $fclose(file);

        for (int i = 0; i < SCALARS; i++)
            if (scalar_seen[i] != 1)
                fail($sformatf("%s given %0d times", scalar_names[i], scalar_seen[i]));
        for (int k = 0; k < BITS; k++)
            if (weight_seen[P][k] != 1 || weight_seen[N][k] != 1 || settle_seen[P][k] != 1
                || settle_seen[N][k] != 1)
                fail($sformatf("weight or settle of bit %0d missing or repeated", k));
        for (int t = 0; t < 3; t++)
            if (table_points[t] < 2)
                fail($sformatf("table %0d has fewer than two points", t));
        if (cap[P] <= 0.0 || cap[N] <= 0.0 || noise < 0.0 || decision_time <= 0.0
            || regeneration <= 0.0 || decision_floor <= 0.0)
            fail("capacitance, noise or decision times out of range");
    endtask

    // Piecewise-linear table, held flat beyond its end points
    function automatic real interpolate(input int table_index, input real x);
        int count;
        count = table_points[table_index];
        if (x <= table_level[table_index][0])
            return table_value[table_index][0];
        for (int i = 1; i < count; i++)
            if (x <= table_level[table_index][i])
                return table_value[table_index][i-1]
                     + (table_value[table_index][i] - table_value[table_index][i-1])
                     * (x - table_level[table_index][i-1])
                     / (table_level[table_index][i] - table_level[table_index][i-1]);
        return table_value[table_index][count-1];
    endfunction

    function automatic real gaussian();
        return noisy ? $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path))
            fail("no +parameters=FILE");
        read_parameters(path);
        void'($value$plusargs("seed=%d", seed));
        if ($test$plusargs("no_noise"))
            noisy = 1'b0;
    end

    // Tracking
    // Between two input events the input is taken as a straight line, and the
    // top plate follows it as a first-order lag with the time constant of its
    // present level:
    //   v(t + h) = u1 - s tau + (v(t) - u0 + s tau) exp(-h / tau),  s = (u1 - u0) / h
    real top_p, top_n;
    real track_time, input_p, input_n;

    function automatic real lag(input real v, input real u0, input real u1, input real h_ns,
                                input real tau_ns);
        real slope, decay;
        if (h_ns <= 0.0)
            return v;
        slope = (u1 - u0) / h_ns;
        decay = $exp(-h_ns / tau_ns);
        return u1 - slope * tau_ns + (v - u0 + slope * tau_ns) * decay;
    endfunction

    task automatic advance_tracking();
        real now;
        now = $realtime;
        top_p = lag(top_p, input_p, vinp, now - track_time, interpolate(TAU_P, top_p) / NS);
        top_n = lag(top_n, input_n, vinn, now - track_time, interpolate(TAU_N, top_n) / NS);
        track_time = now;
        input_p = vinp;
        input_n = vinn;
    endtask

    initial begin
        top_p = 0.0;
        top_n = 0.0;
        track_time = 0.0;
        input_p = 0.0;
        input_n = 0.0;
    end

    always @(posedge sample) begin
        track_time = $realtime;
        input_p = vinp;
        input_n = vinn;
    end

    always @(vinp, vinn)
        if (sample === 1'b1)
            advance_tracking();

    // Hold
    // The residue term is the front end's input-dependent error at the held
    // differential level, shared equally by the two sides.
    real held_p, held_n;

    always @(negedge sample) begin
        real correction;
        advance_tracking();
        correction = interpolate(RESIDUE, top_p - top_n) / 2.0;
        held_p = top_p + correction + $sqrt(BOLTZMANN * (temperature + KELVIN) / cap[P]) * gaussian();
        held_n = top_n - correction + $sqrt(BOLTZMANN * (temperature + KELVIN) / cap[N]) * gaussian();
        top_p = held_p;
        top_n = held_n;
    end

    // Array
    // Capacitor k moves its side's top plate by its weight times its bottom
    // plate's step from vcm. A capacitor released since the previous latch edge
    // has not settled when the latch fires, and lacks settle[k] of its step.
    real release_time [BITS];
    real latch_time = -1.0;

    always @(negedge hold_cm[0], negedge hold_cm[1], negedge hold_cm[2], negedge hold_cm[3],
             negedge hold_cm[4], negedge hold_cm[5], negedge hold_cm[6], negedge hold_cm[7],
             negedge hold_cm[8])
        for (int k = 0; k < BITS; k++)
            if (!hold_cm[k] && release_time[k] < 0.0)
                release_time[k] = $realtime;

    initial
        for (int k = 0; k < BITS; k++)
            release_time[k] = -1.0;

    always @(posedge sample)
        for (int k = 0; k < BITS; k++)
            release_time[k] = -1.0;

    function automatic real bottom_step(input logic hold, input logic up);
        if (hold)
            return 0.0;
        return up ? vrefp - vcm : vrefn - vcm;
    endfunction

    function automatic real top_plate(input int side, input real held, input logic [BITS-1:0] up);
        real top, step;
        top = held;
        for (int k = 0; k < BITS; k++) begin
            step = weight[side][k] * bottom_step(hold_cm[k], up[k]);
            if (release_time[k] > latch_time)
                step = step * (1.0 - settle[side][k]);
            top += step;
        end
        return top;
    endfunction

    // Comparator
    // offset is the differential input at which the decision turns to 1.
    // t(v) = t(1 mV) + tau ln(1 mV / |v|), never below the large-signal delay
    real rise_time = 0.0, high_ns = 0.0;
    real compare_input, compare_ns;
    logic outcome;

    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) high_ns = $realtime - rise_time;

    function automatic real delay_ns(input real overdrive);
        real magnitude, delay;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude < 1.0e-15)
            magnitude = 1.0e-15;
        delay = decision_time + regeneration * $ln(1.0e-3 / magnitude);
        if (delay < decision_floor)
            delay = decision_floor;
        return delay / NS;
    endfunction

    always @(posedge latch_clk) begin
        compare_input = top_plate(P, held_p, up_p) - top_plate(N, held_n, up_n)
                      - offset + noise * gaussian();
        latch_time = $realtime;
        outcome = compare_input > 0.0;
        compare_ns = delay_ns(compare_input);
        if (compare_ns < high_ns - SETUP_NS)
            #(compare_ns) decision = outcome;
    end

endmodule
