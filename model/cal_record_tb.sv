// Calibration record on the model

`timescale 1ns / 1fs

module cal_record_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  CYCLE_LIMIT = 30;

    logic clk = 1'b0, rst_n;
    real photo_current = 0.0, threshold_current, offset_current = 0.0;
    logic track = 1'b0, data, cal_done, busy, cal_range;
    logic [5:0] code;
    real tia_volts, limiter_volts;

    string offsets_path, results_path;
    int offsets_file, results_file, count, cycles;
    real untrimmed, residual;

    logic range = 1'b0;

    ortiva_model dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("offsets=%s", offsets_path) || !$value$plusargs("results=%s", results_path)
            || !$value$plusargs("threshold_current=%f", threshold_current))
            $fatal(1, "cal_record_tb needs +offsets, +results and +threshold_current");
        offsets_file = $fopen(offsets_path, "r");
        results_file = $fopen(results_path, "w");
        if (offsets_file == 0 || results_file == 0)
            $fatal(1, "cannot open %s or %s", offsets_path, results_path);
        $fwrite(results_file, "untrimmed_ua code cycles cal_range residual_ua\n");
        rst_n = 1'b0;
        count = 0;

        while ($fscanf(offsets_file, "%f", untrimmed) == 1) begin
            // Set the offset that gives this untrimmed figure, as cal measures it
            offset_current = dut.analog.trip_current(6'd32, 1'b0, threshold_current, 0.0)
                             - threshold_current - untrimmed;

            // Reset between clock edges, then release and count cycles to done
            @(posedge clk);
            #23 rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #23 rst_n = 1'b1;
            cycles = 0;
            while (!cal_done && cycles < CYCLE_LIMIT) begin
                @(posedge clk);
                cycles++;
                #1;
            end

            // Residual at DC, referred to the threshold as cal measures it
            residual = dut.analog.trip_current(code, 1'b0, threshold_current, offset_current)
                       - threshold_current;
            $fwrite(results_file, "%.5f %0d %0d %0d %.5f\n", untrimmed * 1e6, code,
                    cal_done ? cycles : -1, cal_range, residual * 1e6);
            count++;
        end
        if (!$feof(offsets_file))
            $fatal(1, "unreadable line after %0d offsets in %s", count, offsets_path);
        $fclose(results_file);
        $display("calibrations = %0d", count);
        $finish;
    end

endmodule
