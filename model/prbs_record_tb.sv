// PRBS record on the model

`timescale 1ns / 1fs

module prbs_record_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real BIT_NS = 4.0;
    localparam real EDGE_NS = 0.2;
    localparam int  EDGE_STEPS = 10;

    logic clk = 1'b0, rst_n;
    real photo_current = 0.0, threshold_current, offset_current = 0.0;
    logic track = 1'b0, data, cal_done, busy, cal_range;
    logic [5:0] code;
    real tia_volts, limiter_volts;

    string record_path;
    int record_file, first_bit, bit_count, seed;
    real peak_current, noise_sigma, light, start_ns;
    logic [14:0] lfsr = 15'h7fff;
    logic sent, previous;

    logic range = 1'b0;

    ortiva_model dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Next bit of PRBS15, x^15 + x^14 + 1
    function automatic logic next_bit();
        logic feedback;
        feedback = lfsr[14] ^ lfsr[13];
        lfsr = {lfsr[13:0], feedback};
        return feedback;
    endfunction

    // Gaussian sample by Box and Muller from two seeded uniform draws
    function automatic real gaussian();
        real first, second;
        first = ($dist_uniform(seed, 1, 1 << 30)) / real'(1 << 30);
        second = ($dist_uniform(seed, 1, 1 << 30)) / real'(1 << 30);
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // Light plus input noise, renewed at every model step
    initial begin
        #0;
        forever begin
            photo_current = light + noise_sigma * gaussian();
            #(dut.analog.step_ns);
        end
    end

    // Record the outputs: data at each change, the TIA output every 0.1 ns
    always @(data)
        if (record_file != 0)
            $fwrite(record_file, "data %.4f %0d\n", $realtime - start_ns, data);

    initial begin
        light = 0.0;
        record_file = 0;
        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("first_bit=%d", first_bit)
            || !$value$plusargs("bit_count=%d", bit_count) || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("peak_current=%f", peak_current)
            || !$value$plusargs("noise_sigma=%f", noise_sigma)
            || !$value$plusargs("threshold_current=%f", threshold_current))
            $fatal(1, "prbs_record_tb needs +record, +first_bit, +bit_count, +seed, +peak_current, +noise_sigma and +threshold_current");

        // Calibrate dark from reset
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #23 rst_n = 1'b1;
        repeat (16) @(posedge clk);
        if (!cal_done)
            $fatal(1, "calibration not done within 16 cycles");

        // Skip to the segment's first bit
        repeat (first_bit) void'(next_bit());
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "cannot write %s", record_path);
        #(PERIOD_NS / 2);
        start_ns = $realtime + EDGE_NS / 2;
        $fwrite(record_file, "start code %0d cal_range %0d tia_zt %.6g\n", code, cal_range, dut.analog.tia_zt());
        $fwrite(record_file, "data %.4f %0d\n", $realtime - start_ns, data);
        fork
            forever begin
                $fwrite(record_file, "tia %.4f %.6e\n", $realtime - start_ns, tia_volts);
                #0.1;
            end
        join_none

        // Send the bits, each edge a ramp centred on its boundary
        previous = 1'b0;
        for (int index = 0; index < bit_count; index++) begin
            sent = next_bit();
            $fwrite(record_file, "bit %0d %0d\n", index, sent);
            for (int part = 1; part <= EDGE_STEPS; part++) begin
                light = peak_current * (previous + (real'(sent) - previous) * part / EDGE_STEPS);
                #(EDGE_NS / EDGE_STEPS);
            end
            #(BIT_NS - EDGE_NS);
            previous = sent;
        end
        #(4 * BIT_NS);
        $fclose(record_file);
        record_file = 0;
        $display("bits = %0d", bit_count);
        $finish;
    end

endmodule
