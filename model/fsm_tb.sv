// Calibration FSM around the receiver model

`timescale 1ns / 1fs

module fsm_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  CYCLE_LIMIT = 16;
    localparam int  LOAD_CYCLE = 3;
    localparam int  CAL_CYCLES = 9;
    localparam real THRESHOLD = 7.9e-6;
    localparam real LIGHT = 15.8e-6;
    localparam real BIT_NS = 4.0;
    localparam int  DATA_BITS = 48;
    localparam real HOLD_NS = 20.0;
    localparam int  SWEEP_CASES = 20;

    // Balance codes of the sweep, spread over the DAC and past both ends, with
    // pairs 0.02 to 0.04 code either side of a boundary. At each decision the model
    // has settled to better than 1e-8 code of its DC balance, so the balance alone
    // decides every trial.
    real sweep [SWEEP_CASES] = '{
        -10.4, -0.5, 0.04, 0.96, 1.03, 6.5, 13.2, 19.98, 24.02, 29.5,
        31.96, 32.04, 38.7, 45.3, 51.5, 57.97, 62.03, 62.97, 63.03, 73.3
    };

    logic       clk = 1'b0;
    logic       rst_n;
    logic       decision;
    logic       fsm_decision;
    logic       data;
    logic [5:0] code;
    logic       busy;
    logic       done;
    logic       cal_range;
    real        photo_current = 0.0;
    real        threshold_current = THRESHOLD;
    real        offset_current = 0.0;

    int   failures = 0;
    int   unknown_outputs = 0;
    logic released = 1'b0;
    real  amps_per_code;
    real  busy_fell_at;
    real  done_rose_at;

    // Light pattern: PRBS7, one bit every 4 ns
    logic [6:0] prbs_state = 7'h7f;
    logic       sent [0:1023];
    int         sent_count = 0;

    ortiva_analog_model analog (
        .clk               (clk),
        .busy              (busy),
        .code              (code),
        .photo_current     (photo_current),
        .threshold_current (threshold_current),
        .offset_current    (offset_current),
        .decision          (decision),
        .data              (data),
        .tia_volts         (),
        .limiter_volts     ()
    );

    // Hide the comparator from the FSM during reset
    assign fsm_decision = (rst_n === 1'b1) ? decision : 1'bx;

    cal_fsm fsm (
        .clk       (clk),
        .rst_n     (rst_n),
        .decision  (fsm_decision),
        .code      (code),
        .busy      (busy),
        .done      (done),
        .cal_range (cal_range)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Times of busy falling and done rising
    always @(busy)
        if (busy === 1'b0)
            busy_fell_at = $realtime;
    always @(done)
        if (done === 1'b1)
            done_rose_at = $realtime;

    // Count unknown outputs at every clock edge after the first release
    // Use an XOR reduction because $isunknown on a concatenation reports 1 in Icarus 13.
    always @(posedge clk or negedge clk) begin
        #1;
        if (released && ((^{code, busy, done, cal_range}) === 1'bx)) begin
            unknown_outputs++;
            $display("unknown output at %0t: code %b busy %b done %b cal_range %b",
                     $time, code, busy, done, cal_range);
        end
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Ideal final code, before clamping to the DAC
    function automatic int ideal_code(input real offset);
        return int'($ceil(analog.balance_code(offset))) - 1;
    endfunction

    // Code on the bus after a rising edge of the calibration, by successive approximation
    // At DC the limiter input is replica_zt * dac_lsb * (balance - trial), so the
    // comparator keeps a trial bit only when the trial code is below the balance. A
    // balance that lands exactly on the trial code clears the bit.
    function automatic int search_code(input real balance, input int cycle);
        int decided;
        int kept;
        int trial;

        if (cycle <= LOAD_CYCLE)
            return 32;
        decided = cycle - LOAD_CYCLE;
        kept = 0;
        for (int bit_index = 5; bit_index > 5 - decided; bit_index--) begin
            trial = kept | (1 << bit_index);
            if (real'(trial) < balance)
                kept = trial;
        end
        return decided < 6 ? kept | (1 << (5 - decided)) : kept;
    endfunction

    // Offset that puts the balance at a given code (balance_code is linear)
    function automatic real offset_for(input real balance);
        return (balance - analog.balance_code(0.0)) * amps_per_code;
    endfunction

    // Assert reset and check the reset state at once
    task automatic apply_reset(input string label);
        #1;
        rst_n = 1'b0;
        #1;
        if (code !== 6'd32 || busy !== 1'b1 || done !== 1'b0 || cal_range !== 1'b0)
            fail($sformatf("%s: reset state code %0d busy %b done %b cal_range %b",
                           label, code, busy, done, cal_range));
    endtask

    // Go dark at the given offset and release reset
    task automatic release_dark(input real offset);
        photo_current = 0.0;
        offset_current = offset;
        #(HOLD_NS);
        rst_n = 1'b1;
        released = 1'b1;
    endtask

    // Calibrate from reset and check the result
    task automatic calibrate(input string label, input real offset, output int final_code);
        int   cycles;
        int   ideal;
        int   expected;
        int   trial;
        real  balance;
        logic expected_range;
        logic on_sequence;
        real  edge_time;

        balance = analog.balance_code(offset);
        ideal = ideal_code(offset);
        expected = search_code(balance, CAL_CYCLES);
        expected_range = expected == 0 || expected == 63;
        busy_fell_at = -1.0;
        done_rose_at = -1.0;
        on_sequence = 1'b1;
        release_dark(offset);

        // Follow the search edge by edge
        cycles = 0;
        while (done !== 1'b1 && cycles < 2 * CYCLE_LIMIT) begin
            @(posedge clk);
            edge_time = $realtime;
            cycles++;
            #1;
            if (on_sequence && cycles <= CAL_CYCLES) begin
                trial = search_code(balance, cycles);
                if (code !== 6'(trial)) begin
                    on_sequence = 1'b0;
                    fail($sformatf("%s: code %0d after cycle %0d, expected %0d (balance %.3f)",
                                   label, code, cycles, trial, balance));
                end
            end
            if (done !== 1'b1 && (busy !== 1'b1 || cal_range !== 1'b0))
                fail($sformatf("%s: busy %b cal_range %b before done", label, busy, cal_range));
        end
        final_code = int'(code);

        // Check the result
        if (done !== 1'b1)
            fail($sformatf("%s: done never rose", label));
        else if (cycles != CAL_CYCLES)
            fail($sformatf("%s: done after %0d cycles, expected %0d", label, cycles, CAL_CYCLES));
        if (busy !== 1'b0)
            fail($sformatf("%s: busy %b after done", label, busy));
        else if (busy_fell_at != done_rose_at || done_rose_at != edge_time)
            fail($sformatf("%s: busy fell at %.1f ns, done rose at %.1f ns, edge at %.1f ns",
                           label, busy_fell_at, done_rose_at, edge_time));
        if (code !== 6'(expected))
            fail($sformatf("%s: code %0d, expected %0d (balance %.3f)", label, code, expected, balance));
        if (cal_range !== expected_range)
            fail($sformatf("%s: cal_range %b with code %0d, expected %b",
                           label, cal_range, code, expected_range));

        $display("case %-14s offset %7.3f uA balance %7.3f ideal %3d code %2d cal_range %b cycles %0d",
                 label, offset * 1e6, balance, ideal, code, cal_range, cycles);
        $fflush();
    endtask

    // Release reset, then reset again after some rising edges
    task automatic interrupt(input string label, input real offset, input int cycles);
        int trial;

        trial = search_code(analog.balance_code(offset), cycles);
        release_dark(offset);
        repeat (cycles) @(posedge clk);
        #23;
        if (busy !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: busy %b done %b before the reset", label, busy, done));
        if (code !== 6'(trial))
            fail($sformatf("%s: code %0d after cycle %0d, expected %0d", label, code, cycles, trial));
        $display("reset %-13s after %0d cycles at code %0d", label, cycles, code);
        apply_reset(label);
    endtask

    // Send PRBS7 light for some bits
    task automatic send_prbs(input int bits);
        repeat (bits) begin
            prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
            sent[sent_count % 1024] = prbs_state[0];
            sent_count++;
            photo_current = prbs_state[0] ? LIGHT : 0.0;
            #(BIT_NS);
        end
    endtask

    // Check that data follows PRBS light at the bit centres
    task automatic check_data(input string label);
        real start;
        real delay;
        int  first;
        int  mismatches;
        int  held_code;

        held_code = int'(code);
        photo_current = 0.0;
        #(5 * BIT_NS);
        if (data !== 1'b0)
            fail($sformatf("%s: data %b in the dark", label, data));

        // Measure the delay from light to data on one rising edge
        photo_current = LIGHT;
        start = $realtime;
        while (data !== 1'b1 && $realtime - start < 2 * BIT_NS)
            #0.01;
        delay = $realtime - start;
        photo_current = 0.0;
        if (data !== 1'b1) begin
            fail($sformatf("%s: data did not rise within %.0f ns of the light", label, 2 * BIT_NS));
            return;
        end
        #(5 * BIT_NS);

        // Sample each bit at its centre, one chain delay late
        first = sent_count;
        mismatches = 0;
        fork
            send_prbs(DATA_BITS);
            begin
                #(delay + BIT_NS / 2);
                for (int index = 0; index < DATA_BITS; index++) begin
                    if (data !== sent[(first + index) % 1024]) begin
                        mismatches++;
                        fail($sformatf("%s: data %b at bit %0d, light %b",
                                       label, data, index, sent[(first + index) % 1024]));
                    end
                    #(BIT_NS);
                end
            end
        join

        if (int'(code) != held_code || busy !== 1'b0 || done !== 1'b1)
            fail($sformatf("%s: code %0d busy %b done %b after data, was code %0d",
                           label, code, busy, done, held_code));
        $display("data %-14s delay %.3f ns, %0d of %0d bits wrong",
                 label, delay, mismatches, DATA_BITS);
    endtask

    // Check that a calibration repeats its code
    task automatic check_repeat(input string label, input int first_code, input int second_code);
        if (second_code != first_code)
            fail($sformatf("%s: code %0d, first %0d", label, second_code, first_code));
    endtask

    initial begin
        int   first_code;
        int   second_code;
        real  offset;
        string label;

        $timeformat(-9, 3, " ns", 0);
        #1;
        rst_n = 1'b0;
        amps_per_code = 1e-6 / (analog.balance_code(1e-6) - analog.balance_code(0.0));
        #1;
        if (code !== 6'd32 || busy !== 1'b1 || done !== 1'b0 || cal_range !== 1'b0)
            fail("power-up reset state");

        // Sweep the offset across the DAC range and past both ends
        for (int index = 0; index < SWEEP_CASES; index++) begin
            offset = offset_for(sweep[index]);
            label = $sformatf("sweep_%0d", index);

            // Interrupt two calibrations: in the synchroniser and in the search
            if (index == 5)
                interrupt(label, offset, 1);
            if (index == 13)
                interrupt(label, offset, 6);

            calibrate(label, offset, first_code);

            // Reset in data under PRBS light, then dark
            if (index == 7) begin
                check_data(label);
                fork
                    send_prbs(30);
                    begin
                        #(10 * BIT_NS + 1);
                        apply_reset("prbs_in_data");
                    end
                join
                calibrate("prbs_again", offset, second_code);
                check_repeat("prbs_again", first_code, second_code);
            end

            // Reset in data under steady light, then dark
            if (index == 15) begin
                photo_current = LIGHT;
                #(10 * BIT_NS);
                if (data !== 1'b1)
                    fail($sformatf("%s: data %b under steady light", label, data));
                apply_reset("steady_in_data");
                #(10 * BIT_NS);
                calibrate("steady_again", offset, second_code);
                check_repeat("steady_again", first_code, second_code);
            end

            apply_reset(label);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #100000;
        $fatal(1, "time-out after %0d failures", failures);
    end

endmodule
