// Model chain step response

`timescale 1ns / 1fs

module step_tb;

    logic clk = 1'b0, rst_n;
    real photo_current = 0.0, threshold_current, offset_current = 0.0;
    logic track = 1'b0, data, cal_done, busy, cal_range;
    logic [5:0] code;
    real tia_volts, limiter_volts;
    real step_current, settle_ns, record_ns, sample_ns, balance, step_start;
    string record_path;
    int file;
    logic range;

    ortiva_model dut (.*);

    initial begin
        if (!$value$plusargs("threshold_current=%f", threshold_current)
            || !$value$plusargs("step_current=%f", step_current)
            || !$value$plusargs("settle_ns=%f", settle_ns)
            || !$value$plusargs("record_ns=%f", record_ns)
            || !$value$plusargs("sample_ns=%f", sample_ns)
            || !$value$plusargs("range=%b", range) || !$value$plusargs("record=%s", record_path))
            $fatal(1, "step_tb needs +threshold_current, +step_current, +settle_ns, +record_ns, +sample_ns, +range and +record");
        file = $fopen(record_path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", record_path);

        // Hold reset so that the code stays at 32, and switch the threshold on
        #0;
        rst_n = 1'b0;
        force dut.busy = 1'b0;
        #1;
        balance = dut.analog.trip_current(6'd32, 1'b0, threshold_current, offset_current);
        $display("balance_ua = %.5f", balance * 1e6);
        photo_current = balance;

        // Settle at the trip point, then step the light
        #(settle_ns);
        $fwrite(file, "time limiter_volts\n");
        photo_current = balance + step_current;
        step_start = $realtime;
        fork
            forever begin
                $fwrite(file, "%.6e %.9e\n", ($realtime - step_start) * 1e-9, limiter_volts);
                #(sample_ns);
            end
        join_none
        #(record_ns);
        $fclose(file);
        $finish;
    end

endmodule
