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
    localparam int  SAMPLE_EDGES = 3;
    localparam real DIRECT_PERIOD_NS = 10.0;
    localparam real DIRECT_QUARTER_NS = DIRECT_PERIOD_NS / 4;
    localparam int  STEADY_CYCLES = 70;
    localparam int  RANDOM_CYCLES = 1200;
    localparam real LOOP_STEP = 1.0e-6;
    localparam int  LOOP_CYCLES = 130;
    localparam real LOOP_PHASE_NS = 1.5;
    localparam int  TOGGLE_CYCLES = 8;
    localparam int  GAP_CYCLES = 10;
    localparam int  RANGE_EDGES = 3;
    localparam int  RANGE_CYCLES = 10;
    localparam real RANGE_BALANCE = 27.3;
    localparam int  RANGE_HOLD_CYCLES = 30;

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
    logic       track = 1'b0;
    logic       range = 1'b0;
    logic       track_decision;
    logic       chop;
    logic [4:0] level;
    logic       track_en;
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

    // FSM driven from the testbench on its own clock
    logic       direct_clk = 1'b0;
    logic       direct_rst_n;
    logic       direct_decision = 1'b0;
    logic       direct_track = 1'b0;
    logic       direct_data = 1'b0;
    logic       direct_track_decision = 1'b0;
    logic       direct_range = 1'b1;
    logic [5:0] direct_code;
    logic       direct_busy;
    logic       direct_done;
    logic       direct_cal_range;
    logic       direct_chop;
    logic [4:0] direct_level;
    logic       direct_track_en;
    logic       direct_released = 1'b0;
    int         direct_seed = 11;

    ortiva_analog_model analog (
        .clk               (clk),
        .busy              (busy),
        .code              (code),
        .photo_current     (photo_current),
        .threshold_current (threshold_current),
        .offset_current    (offset_current),
        .chop              (chop),
        .level             (level),
        .track_en          (track_en),
        .range             (range),
        .decision          (decision),
        .data              (data),
        .track_decision    (track_decision),
        .tia_volts         (),
        .limiter_volts     ()
    );

    // Hide the comparator from the FSM during reset
    assign fsm_decision = (rst_n === 1'b1) ? decision : 1'bx;

    cal_fsm fsm (
        .clk            (clk),
        .rst_n          (rst_n),
        .decision       (fsm_decision),
        .track          (track),
        .data           (data),
        .track_decision (track_decision),
        .range          (range),
        .code           (code),
        .busy           (busy),
        .done           (done),
        .cal_range      (cal_range),
        .chop           (chop),
        .level          (level),
        .track_en       (track_en)
    );

    fsm_reference model_expected (
        .clk            (clk),
        .rst_n          (rst_n),
        .decision       (fsm_decision),
        .track          (track),
        .data           (data),
        .track_decision (track_decision),
        .range          (range),
        .observed       ({code, busy, done, cal_range, chop, level, track_en})
    );

    // The directly driven FSM has no analog load, so it runs on a faster clock
    // alongside the model's sequences and adds no model time.
    cal_fsm direct (
        .clk            (direct_clk),
        .rst_n          (direct_rst_n),
        .decision       (direct_decision),
        .track          (direct_track),
        .data           (direct_data),
        .track_decision (direct_track_decision),
        .range          (direct_range),
        .code           (direct_code),
        .busy           (direct_busy),
        .done           (direct_done),
        .cal_range      (direct_cal_range),
        .chop           (direct_chop),
        .level          (direct_level),
        .track_en       (direct_track_en)
    );

    fsm_reference direct_expected (
        .clk            (direct_clk),
        .rst_n          (direct_rst_n),
        .decision       (direct_decision),
        .track          (direct_track),
        .data           (direct_data),
        .track_decision (direct_track_decision),
        .range          (direct_range),
        .observed       ({direct_code, direct_busy, direct_done, direct_cal_range,
                          direct_chop, direct_level, direct_track_en})
    );

    always #(PERIOD_NS / 2) clk = ~clk;
    always #(DIRECT_PERIOD_NS / 2) direct_clk = ~direct_clk;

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
        if (released && ((^{code, busy, done, cal_range, chop, level, track_en}) === 1'bx)) begin
            unknown_outputs++;
            $display("unknown output at %0t: code %b busy %b done %b cal_range %b chop %b level %b track_en %b",
                     $time, code, busy, done, cal_range, chop, level, track_en);
        end
    end

    always @(posedge direct_clk or negedge direct_clk) begin
        #1;
        if (direct_released && ((^{direct_code, direct_busy, direct_done, direct_cal_range,
                                   direct_chop, direct_level, direct_track_en}) === 1'bx)) begin
            unknown_outputs++;
            $display("unknown direct output at %0t: code %b busy %b done %b cal_range %b chop %b level %b track_en %b",
                     $time, direct_code, direct_busy, direct_done, direct_cal_range, direct_chop,
                     direct_level, direct_track_en);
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

    // Sweep the offset across the DAC range and past both ends, with track low
    task automatic sweep_offsets();
        int    first_code;
        int    second_code;
        real   offset;
        string label;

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
    endtask

    // Check the model instance's tracking outputs
    task automatic check_tracking(input string label, input logic enabled, input int expected_level,
                                  input int expected_code);
        if (track_en !== enabled || level !== 5'(expected_level) || code !== 6'(expected_code)
                || (!enabled && chop !== 1'b0))
            fail($sformatf("%s: track_en %b chop %b level %0d code %0d, expected %b, level %0d, code %0d",
                           label, track_en, chop, level, code, enabled, expected_level, expected_code));
    endtask

    // Track with the model's own comparator and data under PRBS light
    // Calibrate dark, step the dark current up by 1 uA (about 2 LSB), and let the tracker follow it.
    // Then lower track while decoding, raise it again, and darken the input.
    task automatic track_loop();
        real  offset;
        int   first_code;
        int   ideal;
        int   held_code;
        int   changes;
        int   last_change;
        int   steps_before;

        offset = offset_for(36.4);
        track = 1'b1;
        calibrate("loop", offset, first_code);

        // Ideal code: the first la_stage balanced with the photocurrent at half the peak
        ideal = int'(analog.null_code(1, threshold_current, LIGHT / 2.0, offset + LOOP_STEP));
        offset_current = offset + LOOP_STEP;
        steps_before = model_expected.steps_up + model_expected.steps_down;

        // Follow the step under PRBS light
        // Delay the light so that the falling edges sample the first la_stage mid-bit.
        // The clock period is exactly 25 bits, so this phase holds for the whole run.
        #(LOOP_PHASE_NS);
        fork
            send_prbs(LOOP_CYCLES * int'(PERIOD_NS / BIT_NS));
            repeat (LOOP_CYCLES) @(posedge clk);
        join
        #1;
        $display("loop after %0d cycles: code %0d from %0d, ideal %0d, %0d used samples, %0d pairs, %0d steps",
                 LOOP_CYCLES, code, first_code, ideal, model_expected.used,
                 model_expected.pairs, model_expected.steps_up + model_expected.steps_down - steps_before);
        if (code > ideal + 1 || code + 1 < ideal)
            fail($sformatf("loop: code %0d after the step, ideal %0d", code, ideal));
        if (model_expected.steps_up + model_expected.steps_down == steps_before)
            fail("loop: the code never stepped");

        // Lower track while decoding, then raise it again
        // A step can still land in the two synchroniser edges, so the held code is read
        // once tracking has stopped.
        fork
            send_prbs(2 * TOGGLE_CYCLES * int'(PERIOD_NS / BIT_NS));
            begin
                #(PERIOD_NS / 2);
                track = 1'b0;
                repeat (SAMPLE_EDGES) @(posedge clk);
                #1;
                held_code = int'(code);
                for (int edge_index = SAMPLE_EDGES; edge_index <= TOGGLE_CYCLES; edge_index++) begin
                    check_tracking($sformatf("loop track low edge %0d", edge_index), 1'b0, 16, held_code);
                    @(posedge clk);
                    #1;
                end
                track = 1'b1;
                repeat (SAMPLE_EDGES) @(posedge clk);
                #1;
                check_tracking("loop track high again", 1'b1, 16, held_code);
            end
        join
        $display("loop track toggled: code %0d held, level 16 again", held_code);

        // Darken the input: at most one step, within the first edges of the gap
        photo_current = 0.0;
        held_code = int'(code);
        changes = 0;
        last_change = 0;
        for (int edge_index = 1; edge_index <= GAP_CYCLES; edge_index++) begin
            @(posedge clk);
            #1;
            if (int'(code) != held_code) begin
                changes++;
                last_change = edge_index;
                held_code = int'(code);
            end
        end
        if (changes > 1 || last_change > SAMPLE_EDGES + 2)
            fail($sformatf("loop dark gap: %0d code changes, the last at edge %0d", changes, last_change));
        $display("loop dark gap: %0d code changes, code %0d", changes, code);
        track = 1'b0;
        apply_reset("loop");
    endtask

    // Change the range while decoding PRBS light, change it back, then calibrate again
    // Done must fall at the third rising edge after each change of the pin, once it has
    // passed both synchronising flops, and the code must hold with the light on.
    task automatic range_change_model();
        real  offset;
        int   first_code;
        int   second_code;
        logic first_range;

        offset = offset_for(RANGE_BALANCE);
        calibrate("range_low", offset, first_code);
        first_range = cal_range;

        // Raise range, then lower it again after six edges
        fork
            send_prbs(RANGE_CYCLES * int'(PERIOD_NS / BIT_NS));
            begin
                #(PERIOD_NS / 2);
                range = 1'b1;
                for (int edge_index = 1; edge_index <= RANGE_CYCLES; edge_index++) begin
                    @(posedge clk);
                    #1;
                    if (done !== (edge_index < RANGE_EDGES) || busy !== 1'b0
                            || int'(code) != first_code || cal_range !== first_range)
                        fail($sformatf("range change edge %0d: code %0d busy %b done %b cal_range %b, was code %0d",
                                       edge_index, code, busy, done, cal_range, first_code));
                    if (edge_index == 6)
                        range = 1'b0;
                end
            end
        join
        $display("range change in data: done fell at edge %0d, code %0d held, range back low without done",
                 RANGE_EDGES, code);

        // Calibrate the high range from a reset in the dark
        // Raise range ahead of the reset, so that the model has switched its set when
        // calibrate reads the balance.
        photo_current = 0.0;
        range = 1'b1;
        #(10 * BIT_NS);
        apply_reset("range_change");
        calibrate("range_high", offset, second_code);
        apply_reset("range_high");
        range = 1'b0;
    endtask

    // One cycle of the direct FSM, from a quarter period after a rising edge
    // Data is set ahead of the falling edge and the comparator's result after it.
    task automatic direct_cycle(input logic one, input logic above);
        direct_data = one;
        @(negedge direct_clk);
        #(DIRECT_QUARTER_NS) direct_track_decision = above;
        @(posedge direct_clk);
        #(DIRECT_QUARTER_NS);
    endtask

    // Send a used sample of one class, after an unused one if chop does not suit it
    task automatic direct_used(input logic one, input logic above);
        if (direct_expected.chop == one)
            direct_cycle(one, 1'b0);
        direct_cycle(one, above);
    endtask

    // Send pairs of used samples with the given sides
    task automatic direct_pairs(input int pairs, input logic one_above, input logic zero_above);
        repeat (pairs) begin
            if (direct_expected.chop) begin
                direct_cycle(1'b0, zero_above);
                direct_cycle(1'b1, one_above);
            end else begin
                direct_cycle(1'b1, one_above);
                direct_cycle(1'b0, zero_above);
            end
        end
    endtask

    // Send unused samples until every sample sent has been used
    task automatic direct_flush();
        repeat (SAMPLE_EDGES)
            direct_cycle(direct_expected.chop, 1'b0);
    endtask

    // Check the direct FSM's code and range flag after a flush
    task automatic direct_expect(input string label, input int expected_code,
                                 input logic expected_range);
        direct_flush();
        if (direct_code !== 6'(expected_code) || direct_cal_range !== expected_range)
            fail($sformatf("track %s: code %0d cal_range %b, expected %0d and %b",
                           label, direct_code, direct_cal_range, expected_code, expected_range));
    endtask

    // Check the direct FSM's tracking outputs
    task automatic direct_expect_tracking(input string label, input logic enabled,
                                          input logic expected_chop, input int expected_level);
        if (direct_track_en !== enabled || direct_chop !== expected_chop
                || direct_level !== 5'(expected_level))
            fail($sformatf("track %s: track_en %b chop %b level %0d, expected %b, %b and %0d",
                           label, direct_track_en, direct_chop, direct_level, enabled,
                           expected_chop, expected_level));
    endtask

    // Reset the direct FSM between edges, check its reset state, and release it
    task automatic direct_reset(input string label);
        direct_rst_n = 1'b0;
        #1;
        if (direct_code !== 6'd32 || direct_busy !== 1'b1 || direct_done !== 1'b0
                || direct_cal_range !== 1'b0)
            fail($sformatf("track %s: reset state code %0d busy %b done %b cal_range %b",
                           label, direct_code, direct_busy, direct_done, direct_cal_range));
        direct_expect_tracking({label, " reset"}, 1'b0, 1'b0, 16);
        @(posedge direct_clk);
        #(DIRECT_QUARTER_NS) direct_rst_n = 1'b1;
        direct_released = 1'b1;
    endtask

    // Calibrate the direct FSM to a target code, with decisions from the bench, and
    // toggle range before a given rising edge of the calibration (none at 0)
    // LOAD takes the range synchronised at the second edge, so a change before the
    // first edge starts the search in the new range. A later change holds done low.
    task automatic direct_search(input string label, input int target, input int change_edge);
        logic expected_done;

        for (int cycle = 1; cycle <= CAL_CYCLES; cycle++) begin
            if (cycle == change_edge)
                direct_range = ~direct_range;
            @(negedge direct_clk);
            #(DIRECT_QUARTER_NS) direct_decision = int'(direct_code) <= target;
            @(posedge direct_clk);
            #(DIRECT_QUARTER_NS);
            if (direct_code !== 6'(search_code(real'(target) + 0.5, cycle)))
                fail($sformatf("track %s: code %0d after cycle %0d, expected %0d", label,
                               direct_code, cycle, search_code(real'(target) + 0.5, cycle)));
        end
        expected_done = change_edge < 2 || change_edge > CAL_CYCLES - RANGE_EDGES + 1;
        if (direct_done !== expected_done || direct_busy !== 1'b0 || direct_code !== 6'(target)
                || direct_cal_range !== (target == 0 || target == 63))
            fail($sformatf("track %s: done %b busy %b code %0d cal_range %b after calibrating to %0d",
                           label, direct_done, direct_busy, direct_code, direct_cal_range, target));
    endtask

    task automatic direct_calibrate(input string label, input int target);
        direct_search(label, target, 0);
    endtask

    // Reset, calibrate with track high, and step to the first tracking edge
    task automatic direct_start(input string label, input int target);
        direct_track = 1'b1;
        direct_reset(label);
        direct_calibrate(label, target);
        direct_cycle(1'b0, 1'b0);
        direct_expect_tracking({label, " first edge"}, 1'b1, 1'b0, 16);
    endtask

    // Track low: the calibration alone, with data and the comparator toggling
    task automatic direct_track_low();
        direct_track = 1'b0;
        direct_reset("track_low");
        direct_calibrate("track_low", 37);
        repeat (30) begin
            direct_cycle(1'($random(direct_seed)), 1'($random(direct_seed)));
            direct_expect_tracking("track_low", 1'b0, 1'b0, 16);
        end
        direct_expect("track_low", 37, 1'b0);
        $display("track track_low: code 37 held, tracking outputs idle");
    endtask

    // Pairing by class and chop, with the level after each tracking edge written out
    // Samples 0 to 12 cover unused samples, a second one while a one waits, pairs of
    // +1 and -1 and same-side pairs of both kinds. Samples 13 to 28 are eight +1 pairs,
    // so the code steps at edge 31, where sample 28 is used.
    task automatic direct_pairing();
        logic sample_one   [0:30] = '{1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 1, 1, 0,
                                      0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0};
        logic sample_above [0:30] = '{1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0,
                                      0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0};
        int   level_after  [1:31] = '{16, 16, 17, 17, 16, 15, 15, 16, 17, 16, 15, 16, 15, 15, 15,
                                      14, 15, 14, 15, 14, 15, 14, 15, 14, 15, 14, 15, 14, 15, 14, 15};

        direct_start("pairing", 40);
        for (int sample = 0; sample <= 30; sample++) begin
            direct_cycle(sample_one[sample], sample_above[sample]);
            direct_expect_tracking($sformatf("pairing edge %0d", sample + 1), 1'b1,
                                   1'((sample + 1) % 2), level_after[sample + 1]);
            if (direct_code !== 6'(sample + 1 < 31 ? 40 : 41))
                fail($sformatf("track pairing: code %0d after edge %0d", direct_code, sample + 1));
        end
        $display("track pairing: level and code followed the written table");
    endtask

    // Count to +8 and -8, with same-side pairs in between
    task automatic direct_count();
        direct_pairs(7, 1'b1, 1'b0);
        direct_expect("count +7", 41, 1'b0);
        direct_pairs(1, 1'b1, 1'b1);
        direct_expect("count +7 after a same-side pair", 41, 1'b0);
        direct_pairs(1, 1'b1, 1'b0);
        direct_expect("count +8", 42, 1'b0);
        direct_pairs(7, 1'b0, 1'b1);
        direct_expect("count -7", 42, 1'b0);
        direct_pairs(1, 1'b0, 1'b0);
        direct_expect("count -7 after a same-side pair", 42, 1'b0);
        direct_pairs(1, 1'b0, 1'b1);
        direct_expect("count -8", 41, 1'b0);
        direct_pairs(5, 1'b0, 1'b1);
        direct_pairs(3, 1'b1, 1'b0);
        direct_pairs(5, 1'b0, 1'b1);
        direct_expect("count -5 +3 -5", 41, 1'b0);
        direct_pairs(1, 1'b0, 1'b1);
        direct_expect("count -8 again", 40, 1'b0);
        $display("track count: steps at +8 and -8 only, code back at 40");
    endtask

    // Run one class only and count the code's moves
    task automatic direct_steady(input string label, input logic one, input int expected_level);
        int   used_index;
        int   changes;
        int   last_change;
        int   pairs_before;
        logic used;
        logic [5:0] held_code;

        used_index = 0;
        changes = 0;
        last_change = 0;
        held_code = direct_code;
        pairs_before = direct_expected.pairs;

        // The first used sample lies below and completes the waiting pair. In the dark
        // the second zero lies above and waits, the others below. In steady light the
        // other ones lie above.
        for (int cycle = 1; cycle <= STEADY_CYCLES; cycle++) begin
            used = direct_expected.chop != one;
            direct_cycle(one, used && (one ? used_index > 0 : used_index == 1));
            if (used)
                used_index++;
            if (direct_code !== held_code) begin
                changes++;
                last_change = cycle;
                held_code = direct_code;
            end
        end
        if (changes != 1 || last_change > SAMPLE_EDGES + 2)
            fail($sformatf("track %s: %0d code changes, the last at cycle %0d, expected one within %0d",
                           label, changes, last_change, SAMPLE_EDGES + 2));
        if (direct_expected.pairs - pairs_before != 1)
            fail($sformatf("track %s: %0d pairs completed", label, direct_expected.pairs - pairs_before));
        if (direct_level !== 5'(expected_level))
            fail($sformatf("track %s: level %0d, expected %0d", label, direct_level, expected_level));
        $display("track %s: code moved once at cycle %0d to %0d, level %0d",
                 label, last_change, direct_code, direct_level);
    endtask

    // Dark input and steady light, each entered with the count at 7 and one sample waiting
    task automatic direct_dark_and_light();
        direct_pairs(7, 1'b1, 1'b0);
        direct_used(1'b1, 1'b1);
        direct_expect("before dark", 40, 1'b0);
        direct_steady("dark", 1'b0, 0);

        // A zero above waits from the dark run, so the first one below pairs with it
        direct_used(1'b1, 1'b0);
        direct_pairs(6, 1'b0, 1'b1);
        direct_used(1'b0, 1'b1);
        direct_expect("before light", 41, 1'b0);
        direct_steady("light", 1'b1, 31);
    endtask

    // Saturate the code at 63 and at 0
    task automatic direct_saturation();
        direct_start("saturation_high", 62);
        direct_pairs(8, 1'b1, 1'b0);
        direct_expect("step to 63", 63, 1'b1);
        direct_pairs(8, 1'b1, 1'b0);
        direct_expect("held at 63", 63, 1'b1);
        direct_pairs(7, 1'b0, 1'b1);
        direct_expect("count -7 after the held step", 63, 1'b1);
        direct_pairs(1, 1'b0, 1'b1);
        direct_expect("step down from 63", 62, 1'b0);

        direct_start("searched_63", 63);
        direct_pairs(8, 1'b1, 1'b0);
        direct_expect("held at a searched 63", 63, 1'b1);

        direct_start("saturation_low", 1);
        direct_pairs(8, 1'b0, 1'b1);
        direct_expect("step to 0", 0, 1'b1);
        direct_pairs(8, 1'b0, 1'b1);
        direct_expect("held at 0", 0, 1'b1);
        direct_pairs(7, 1'b1, 1'b0);
        direct_expect("count +7 after the held step", 0, 1'b1);
        direct_pairs(1, 1'b1, 1'b0);
        direct_expect("step up from 0", 1, 1'b0);
        $display("track saturation: held at 63 and 0 with cal_range set, count cleared");
    endtask

    // Reset while tracking with the count at 5 and a one waiting
    task automatic direct_reset_in_tracking();
        direct_pairs(3, 1'b1, 1'b1);
        direct_pairs(5, 1'b1, 1'b0);
        direct_used(1'b1, 1'b0);
        direct_start("reset_in_tracking", 20);
        direct_pairs(7, 1'b1, 1'b0);
        direct_expect("seven pairs after the reset", 20, 1'b0);
        direct_pairs(1, 1'b1, 1'b0);
        direct_expect("eight pairs after the reset", 21, 1'b0);
        $display("track reset_in_tracking: calibrated again, tracking from level 16 and count 0");
    endtask

    // Lower track with the count at 5 and a one below waiting, then raise it
    // A kept count or a kept one would move the code before the eighth pair.
    task automatic direct_track_toggle();
        direct_pairs(3, 1'b1, 1'b1);
        direct_pairs(5, 1'b1, 1'b0);
        direct_used(1'b1, 1'b0);
        direct_track = 1'b0;
        for (int cycle = 1; cycle <= 10; cycle++) begin
            direct_cycle(~direct_expected.chop, 1'b1);
            if (cycle >= SAMPLE_EDGES)
                direct_expect_tracking($sformatf("track low cycle %0d", cycle), 1'b0, 1'b0, 16);
            if (direct_code !== 6'd21)
                fail($sformatf("track toggle: code %0d with track low", direct_code));
        end
        direct_track = 1'b1;
        repeat (SAMPLE_EDGES)
            direct_cycle(1'b0, 1'b0);
        direct_expect_tracking("track high again", 1'b1, 1'b0, 16);
        direct_pairs(7, 1'b1, 1'b0);
        direct_expect("seven pairs after the toggle", 21, 1'b0);
        direct_pairs(1, 1'b1, 1'b0);
        direct_expect("eight pairs after the toggle", 22, 1'b0);
        $display("track toggle: code held with track low, restarted from level 16 and count 0");
    endtask

    // Check the direct FSM's calibration outputs after a range change
    task automatic direct_expect_held(input string label, input int expected_code,
                                      input logic expected_done);
        if (direct_code !== 6'(expected_code) || direct_busy !== 1'b0 || direct_done !== expected_done
                || direct_cal_range !== (expected_code == 0 || expected_code == 63))
            fail($sformatf("range %s: code %0d busy %b done %b cal_range %b, expected code %0d done %b",
                           label, direct_code, direct_busy, direct_done, direct_cal_range,
                           expected_code, expected_done));
    endtask

    // Change the range with track low while the inputs toggle, then calibrate again
    task automatic direct_range_change();
        direct_track = 1'b0;
        direct_reset("range_change");
        direct_calibrate("range_change", 26);
        direct_range = ~direct_range;
        for (int cycle = 1; cycle <= RANGE_HOLD_CYCLES; cycle++) begin
            direct_decision = 1'($random(direct_seed));
            direct_cycle(1'($random(direct_seed)), 1'($random(direct_seed)));
            direct_expect_held($sformatf("change edge %0d", cycle), 26, cycle < RANGE_EDGES);
            direct_expect_tracking("range_change", 1'b0, 1'b0, 16);
        end

        // Calibrate the new range
        direct_reset("range_recalibrate");
        direct_calibrate("range_recalibrate", 51);
        repeat (RANGE_CYCLES) begin
            direct_cycle(1'b0, 1'b0);
            direct_expect_held("recalibrated", 51, 1'b1);
        end
        $display("range change: done fell at edge %0d, code 26 held, recalibrated to 51", RANGE_EDGES);
    endtask

    // Change the range for one cycle and back, which must still hold done low
    task automatic direct_range_change_back();
        direct_range = ~direct_range;
        for (int cycle = 1; cycle <= RANGE_HOLD_CYCLES; cycle++) begin
            direct_decision = 1'($random(direct_seed));
            direct_cycle(1'b0, 1'b0);
            if (cycle == 1)
                direct_range = ~direct_range;
            direct_expect_held($sformatf("change back edge %0d", cycle), 51, cycle < RANGE_EDGES);
        end
        direct_reset("range_change_back");
        direct_calibrate("range_change_back", 9);
        $display("range change and back: done held low, recalibrated to 9");
    endtask

    // Change the range before each edge of a calibration and a few edges after it
    task automatic direct_range_in_search();
        int   target;
        logic settled_done;

        for (int change_edge = 1; change_edge <= CAL_CYCLES + 2; change_edge++) begin
            target = (7 * change_edge + 3) % 64;
            direct_reset($sformatf("range_in_search_%0d", change_edge));
            direct_search($sformatf("range_in_search_%0d", change_edge), target, change_edge);

            // Change after done, then wait until done has had time to fall
            if (change_edge > CAL_CYCLES) begin
                repeat (change_edge - CAL_CYCLES - 1)
                    direct_cycle(1'b0, 1'b0);
                direct_range = ~direct_range;
            end
            settled_done = change_edge < 2;
            repeat (RANGE_EDGES + 1)
                direct_cycle(1'b0, 1'b0);
            direct_expect_held($sformatf("in search, change before edge %0d", change_edge), target,
                               settled_done);
        end
        $display("range in search: done low after every change past the first edge");
    endtask

    // Track in the held state: the code may move, done stays low
    task automatic direct_range_tracking();
        direct_start("range_tracking", 40);
        direct_range = ~direct_range;
        direct_pairs(8, 1'b1, 1'b0);
        direct_expect("range held, step up", 41, 1'b0);
        direct_expect_held("tracking step up", 41, 1'b0);
        direct_pairs(8, 1'b0, 1'b1);
        direct_expect("range held, step back", 40, 1'b0);
        direct_expect_held("tracking step back", 40, 1'b0);
        direct_start("range_tracking_again", 40);
        direct_expect_held("tracking recalibrated", 40, 1'b1);
        $display("range tracking: code stepped to 41 and back to 40 with done low, done again after reset");
    endtask

    // Random segments of every density, with track toggles and resets
    task automatic direct_random();
        int cycles;
        int length;
        int density;
        int one_above;
        int zero_above;
        int densities [5] = '{0, 1, 4, 7, 8};
        logic one;

        cycles = 0;
        while (cycles < RANDOM_CYCLES) begin
            length = 40 + $unsigned($random(direct_seed)) % 160;
            density = densities[$unsigned($random(direct_seed)) % 5];
            one_above = $unsigned($random(direct_seed)) % 9;
            zero_above = $unsigned($random(direct_seed)) % 9;
            repeat (length) begin
                if ($unsigned($random(direct_seed)) % 64 == 0)
                    direct_track = ~direct_track;
                if ($unsigned($random(direct_seed)) % 250 == 0)
                    direct_range = ~direct_range;
                if ($unsigned($random(direct_seed)) % 400 == 0) begin
                    direct_rst_n = 1'b0;
                    #1 direct_rst_n = 1'b1;
                end
                direct_decision = 1'($random(direct_seed));
                one = $unsigned($random(direct_seed)) % 8 < density;
                direct_cycle(one, $unsigned($random(direct_seed)) % 8 < (one ? one_above : zero_above));
            end
            cycles += length;
        end
        $display("track random: %0d cycles with range toggles", cycles);
    endtask

    // Every sequence of the direct FSM, which starts in the high range and the model in the low one
    task automatic direct_sequences();
        direct_rst_n = 1'b1;
        @(posedge direct_clk);
        #(DIRECT_QUARTER_NS);
        direct_track_low();
        direct_pairing();
        direct_count();
        direct_dark_and_light();
        direct_saturation();
        direct_reset_in_tracking();
        direct_track_toggle();
        direct_range_change();
        direct_range_change_back();
        direct_range_in_search();
        direct_range_tracking();
        direct_random();
        $display("track direct FSM: %0d used samples, %0d pairs, %0d steps up, %0d down, %0d held",
                 direct_expected.used, direct_expected.pairs, direct_expected.steps_up,
                 direct_expected.steps_down, direct_expected.held_steps);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #1;
        rst_n = 1'b0;
        amps_per_code = 1e-6 / (analog.balance_code(1e-6) - analog.balance_code(0.0));
        #1;
        if (code !== 6'd32 || busy !== 1'b1 || done !== 1'b0 || cal_range !== 1'b0)
            fail("power-up reset state");

        // Run the model's sequences beside the direct FSM's
        fork
            begin
                sweep_offsets();
                track_loop();
                range_change_model();
            end
            direct_sequences();
        join

        // Count every edge where an FSM left its reference
        $display("reference mismatches: model FSM %0d, direct FSM %0d",
                 model_expected.mismatches, direct_expected.mismatches);
        failures += model_expected.mismatches + direct_expected.mismatches;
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

// Expected outputs of the FSM, edge by edge
// A tracking sample waits in a queue and is used at the third rising edge after the
// falling edge that took it. Used samples wait in one list per class until both lists
// hold one, and the heads of the two lists form a pair.
module fsm_reference (
    input logic        clk,
    input logic        rst_n,
    input logic        decision,
    input logic        track,
    input logic        data,
    input logic        track_decision,
    input logic        range,
    input logic [15:0] observed
);

    localparam int LEVEL_START = 16;
    localparam int PAIR_LIMIT = 8;
    localparam int SAMPLE_EDGES = 3;
    localparam int LOAD_EDGE = 3;
    localparam int LAST_SEARCH_EDGE = 9;

    // Expected outputs
    logic [5:0] code;
    logic       busy;
    logic       done;
    logic       cal_range;
    logic       chop;
    int         level;
    logic       track_en;

    // Calibration, synchroniser and pair count
    logic       started = 1'b0;
    logic       finished;
    int         release_edges;
    logic [1:0] track_seen;
    int         edge_count;
    int         count;

    // Range synchroniser, the range taken at the load edge and the sticky change flag
    logic [1:0] range_seen;
    logic       loaded;
    logic       range_loaded;
    logic       range_changed;

    // Sample taken at the last falling edge, then the queue and the unpaired samples
    logic taken;
    logic taken_one;
    logic taken_chop;
    int   queue_edge[$];
    logic queue_one[$];
    logic queue_chop[$];
    logic queue_above[$];
    logic ones_above[$];
    logic zeros_above[$];

    // Tallies
    int mismatches = 0;
    int used = 0;
    int pairs = 0;
    int steps_up = 0;
    int steps_down = 0;
    int held_steps = 0;

    task automatic stop_tracking();
        chop = 1'b0;
        level = LEVEL_START;
        track_en = 1'b0;
        count = 0;
        taken = 1'b0;
        queue_edge.delete();
        queue_one.delete();
        queue_chop.delete();
        queue_above.delete();
        ones_above.delete();
        zeros_above.delete();
    endtask

    task automatic restart();
        started = 1'b1;
        finished = 1'b0;
        release_edges = 0;
        track_seen = 2'b00;
        range_seen = 2'b00;
        loaded = 1'b0;
        range_loaded = 1'b0;
        range_changed = 1'b0;
        edge_count = 0;
        code = 6'd32;
        busy = 1'b1;
        done = 1'b0;
        cal_range = 1'b0;
        stop_tracking();
    endtask

    // Two synchroniser edges, the load edge, then one bit each edge from bit 5
    task automatic search_edge(input logic synced_range);
        int bit_index;
        release_edges++;
        if (release_edges == LOAD_EDGE) begin
            loaded = 1'b1;
            range_loaded = synced_range;
        end
        if (release_edges <= LOAD_EDGE)
            return;
        bit_index = LAST_SEARCH_EDGE - release_edges;
        if (!decision)
            code[bit_index] = 1'b0;
        if (bit_index > 0) begin
            code[bit_index - 1] = 1'b1;
        end else begin
            busy = 1'b0;
            done = !range_changed;
            cal_range = code == 6'd0 || code == 6'd63;
            finished = 1'b1;
        end
    endtask

    // Move the count by a pair, and the code at the limit
    task automatic pair(input logic one_above, input logic zero_above);
        int target;
        pairs++;
        if (one_above && !zero_above)
            count++;
        else if (zero_above && !one_above)
            count--;
        if (count == PAIR_LIMIT || count == -PAIR_LIMIT) begin
            target = int'(code) + (count > 0 ? 1 : -1);
            count = 0;
            if (target < 0 || target > 63) begin
                held_steps++;
            end else begin
                if (target > int'(code))
                    steps_up++;
                else
                    steps_down++;
                code = 6'(target);
                cal_range = target == 0 || target == 63;
            end
        end
    endtask

    // Use a sample whose class differs from its chop state
    task automatic use_sample(input logic one, input logic sample_chop, input logic above);
        if (one == sample_chop)
            return;
        used++;
        if (above)
            level = level < 31 ? level + 1 : 31;
        else
            level = level > 0 ? level - 1 : 0;
        if (one)
            ones_above.push_back(above);
        else
            zeros_above.push_back(above);
        if (ones_above.size() > 0 && zeros_above.size() > 0) begin
            pair(ones_above[0], zeros_above[0]);
            ones_above.delete();
            zeros_above.delete();
        end
    endtask

    task automatic rising();
        logic tracking;
        logic one;
        logic sample_chop;
        logic above;
        logic synced_range;
        logic range_moved;

        edge_count++;

        // Queue the last sample with the comparator's result, due three edges after it was taken
        if (taken) begin
            queue_edge.push_back(edge_count + SAMPLE_EDGES - 1);
            queue_one.push_back(taken_one);
            queue_chop.push_back(taken_chop);
            queue_above.push_back(track_decision);
            taken = 1'b0;
        end

        tracking = finished && track_seen[1];
        track_seen = {track_seen[0], track};

        // Compare the range from before this edge with the one taken at the load edge
        synced_range = range_seen[1];
        range_moved = loaded && synced_range != range_loaded;
        range_seen = {range_seen[0], range};

        if (!finished) begin
            search_edge(synced_range);
        end else if (!tracking) begin
            stop_tracking();
        end else begin
            if (queue_edge.size() > 0 && queue_edge[0] < edge_count) begin
                mismatches++;
                $display("FAIL %m: a sample due at edge %0d is still queued at edge %0d",
                         queue_edge[0], edge_count);
            end
            if (queue_edge.size() > 0 && queue_edge[0] == edge_count) begin
                void'(queue_edge.pop_front());
                one = queue_one.pop_front();
                sample_chop = queue_chop.pop_front();
                above = queue_above.pop_front();
                use_sample(one, sample_chop, above);
            end
            chop = track_en ? ~chop : 1'b0;
            track_en = 1'b1;
        end

        // Hold done low from a range change until the next reset
        if (range_moved) begin
            range_changed = 1'b1;
            done = 1'b0;
        end
    endtask

    task automatic compare(input string moment);
        logic [15:0] expected;
        expected = {code, busy, done, cal_range, chop, 5'(level), track_en};
        if (observed !== expected) begin
            mismatches++;
            if (mismatches <= 10)
                $display("FAIL %m: %s at %t: code %0d busy %b done %b cal_range %b chop %b level %0d track_en %b, expected code %0d busy %b done %b cal_range %b chop %b level %0d track_en %b",
                         moment, $realtime, observed[15:10], observed[9], observed[8], observed[7],
                         observed[6], observed[5:1], observed[0], code, busy, done, cal_range,
                         chop, level, track_en);
        end
    endtask

    // Take a sample's class and chop state where the comparator samples
    always @(negedge clk)
        if (started && rst_n === 1'b1 && track_en) begin
            taken = 1'b1;
            taken_one = data;
            taken_chop = chop;
        end

    always @(posedge clk) begin
        if (started && rst_n === 1'b1)
            rising();
        #1;
        if (started)
            compare("rising edge");
    end

    always @(negedge rst_n) begin
        restart();
        #1;
        compare("reset");
    end

endmodule
