// Testbench of the converter model: a coherent sine or a list of DC levels
`timescale 1ns / 1ps

module jurvane_model_tb;

    localparam real PERIOD = 62.5;
    localparam real FRAME = 16 * PERIOD;
    localparam real FULL_SCALE = 1.0;
    localparam real VCM = 0.9;
    localparam real PI = 3.14159265358979323846;

    // The input moves on a grid offset by half a step from the clock edges, so
    // that no update ties with the edge at which sample falls. It moves only
    // while the array tracks, because the model reads it only then.
    localparam real STEP = 2.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = VCM, vinn = VCM;
    logic [9:0] data;
    logic       valid;

    jurvane_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Stimulus
    string codes_path, levels_path;
    int    points = 4096, signal_bin = 2047;
    real   dbfs = -0.5, amplitude, frequency, level;
    bit    sine;
    real   levels [$];

    initial begin
        int file, count;
        if (!$value$plusargs("codes=%s", codes_path)) begin
            $display("jurvane_model_tb: no +codes=FILE");
            $fatal(1);
        end
        sine = !$value$plusargs("levels=%s", levels_path);
        if (sine) begin
            void'($value$plusargs("points=%d", points));
            void'($value$plusargs("bin=%d", signal_bin));
            void'($value$plusargs("dbfs=%f", dbfs));
            amplitude = FULL_SCALE * 10.0 ** (dbfs / 20.0);
            frequency = signal_bin / (points * FRAME);
        end else begin
            file = $fopen(levels_path, "r");
            if (file == 0) begin
                $display("jurvane_model_tb: cannot open %s", levels_path);
                $fatal(1);
            end
            while ($fscanf(file, "%f", level) == 1)
                levels.push_back(level);
            $fclose(file);
            if (levels.size() == 0) begin
                $display("jurvane_model_tb: no levels in %s", levels_path);
                $fatal(1);
            end
            points = levels.size();
            set_input(levels[0]);
        end
    end

    // Reset released in a low phase
    initial begin
        #(3.5 * PERIOD);
        rst_n = 1'b1;
    end

    always @(posedge dut.sample)
        if (sine) begin
            #(STEP / 2);
            while (dut.sample) begin
                set_input(amplitude * $sin(2.0 * PI * frequency * $realtime));
                #(STEP);
            end
        end

    task automatic set_input(input real difference);
        vinp = VCM + difference / 2.0;
        vinn = VCM - difference / 2.0;
    endtask

    // DC levels change 10 ns after the array took the previous one, so that
    // the change never ties with the hold
    int taken = 0;

    always @(negedge dut.sample)
        if (!sine) begin
            taken++;
            #10;
            if (taken < points)
                set_input(levels[taken]);
        end

    // Codes
    int codes, written = 0;

    initial begin
        codes = $fopen(codes_path, "w");
        if (codes == 0) begin
            $display("jurvane_model_tb: cannot write %s", codes_path);
            $fatal(1);
        end
    end

    always @(posedge valid) begin
        #1;
        $fdisplay(codes, "%0d", data);
        written++;
        if (written == points) begin
            $fclose(codes);
            $display("jurvane_model_tb: %0d codes written", written);
            $finish;
        end
    end

endmodule
