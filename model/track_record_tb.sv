// Tracking record on the model

`timescale 1ns / 1fs

module track_record_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real EDGE_NS = 0.2;
    localparam int  EDGE_STEPS = 10;

    logic clk = 1'b0, rst_n, track = 1'b0;
    real photo_current = 0.0, threshold_current, offset_current = 0.0;
    logic data, cal_done, busy, cal_range;
    logic [5:0] code;
    real tia_volts, limiter_volts;

    string schedule_path, results_path, mode;
    int schedule_file, results_file, noise_seed, data_seed, cycles, cycle = 0, phase = 0;
    real peak_current, noise_sigma, density, bit_ns, light = 0.0;
    real offset_from, offset_to, calibration_offset;
    logic sent, previous = 1'b0;

    logic range = 1'b0;

    ortiva_model dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Draw uniform numbers in [0, 1) from the two seeded streams
    function automatic real noise_uniform();
        return ($dist_uniform(noise_seed, 0, (1 << 30) - 1)) / real'(1 << 30);
    endfunction

    function automatic real data_uniform();
        return ($dist_uniform(data_seed, 0, (1 << 30) - 1)) / real'(1 << 30);
    endfunction

    // Draw a Gaussian sample by Box and Muller
    function automatic real gaussian();
        real first, second;
        first = 1.0 - noise_uniform();
        second = noise_uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // Add input noise, renewed at every model step
    initial begin
        #0;
        forever begin
            photo_current = light + noise_sigma * gaussian();
            #(dut.analog.step_ns);
        end
    end

    // Send light: random bits of the phase's density, dark, or steady light
    initial begin
        #0;
        forever begin
            if (mode == "data")
                sent = data_uniform() < density;
            else
                sent = (mode == "light");
            for (int part = 1; part <= EDGE_STEPS; part++) begin
                light = peak_current * (previous + (real'(sent) - previous) * part / EDGE_STEPS);
                #(EDGE_NS / EDGE_STEPS);
            end
            #(bit_ns - EDGE_NS);
            previous = sent;
        end
    end

    // Log every cycle after the rising edge, with the ideal codes at the present offset
    always @(posedge clk)
        if (results_file != 0) begin
            #1;
            $fwrite(results_file, "%0d %0d %0d %0d %0d %0d %.5f %.4f %.4f\n", cycle, phase, code, cal_range,
                    dut.fsm.level, dut.fsm.count, offset_current * 1e6,
                    dut.analog.null_code(2, threshold_current, peak_current / 2, offset_current),
                    dut.analog.null_code(1, threshold_current, peak_current / 2, offset_current));
            cycle++;
        end

    initial begin
        results_file = 0;
        mode = "dark";
        if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("results=%s", results_path)
            || !$value$plusargs("noise_seed=%d", noise_seed) || !$value$plusargs("data_seed=%d", data_seed)
            || !$value$plusargs("peak_current=%f", peak_current)
            || !$value$plusargs("noise_sigma=%f", noise_sigma) || !$value$plusargs("bit_ns=%f", bit_ns)
            || !$value$plusargs("threshold_current=%f", threshold_current))
            $fatal(1, "track_record_tb needs +schedule, +results, +noise_seed, +data_seed, +peak_current, +noise_sigma, +bit_ns and +threshold_current");
        schedule_file = $fopen(schedule_path, "r");
        if (schedule_file == 0)
            $fatal(1, "cannot read %s", schedule_path);
        if ($fscanf(schedule_file, "calibrate %f\n", calibration_offset) != 1)
            $fatal(1, "%s must begin with 'calibrate OFFSET'", schedule_path);

        // Calibrate dark from reset
        offset_current = calibration_offset;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #23 rst_n = 1'b1;
        repeat (16) @(posedge clk);
        if (!cal_done)
            $fatal(1, "calibration not done within 16 cycles");
        results_file = $fopen(results_path, "w");
        if (results_file == 0)
            $fatal(1, "cannot write %s", results_path);
        $fwrite(results_file, "calibrated code %0d cal_range %0d\n", code, cal_range);
        $fwrite(results_file, "cycle phase code cal_range level count offset_ua ideal tracker_ideal\n");

        // Track through each phase, the offset ramped across it
        #10 track = 1'b1;
        while ($fscanf(schedule_file, "run %d %s %f %f %f\n", cycles, mode, density, offset_from,
                       offset_to) == 5) begin
            phase++;
            $display("phase %0d: %0d cycles of %s, offset %.3f to %.3f uA", phase, cycles, mode,
                     offset_from * 1e6, offset_to * 1e6);
            if (mode != "data" && mode != "dark" && mode != "light")
                $fatal(1, "unknown light '%s' in %s", mode, schedule_path);
            for (int index = 0; index < cycles; index++) begin
                offset_current = offset_from + (offset_to - offset_from) * index / cycles;
                @(posedge clk);
            end
        end
        if (!$feof(schedule_file) || phase == 0)
            $fatal(1, "unreadable line after %0d phases in %s", phase, schedule_path);
        $fclose(results_file);
        results_file = 0;
        $display("cycles = %0d", cycle);
        $finish;
    end

endmodule
