// Calibration FSM testbench

`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  EXPECTED_CYCLES = 9;
    localparam int  CYCLE_LIMIT = 16;
    localparam int  FIRST_DECISION = EXPECTED_CYCLES - 5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       decision = 1'b0;
    logic       track = 1'b0;
    logic       data = 1'b0;
    logic       track_decision = 1'b0;
    logic       range = 1'b0;
    logic [5:0] code;
    logic       busy;
    logic       done;
    logic       cal_range;
    logic       chop;
    logic [4:0] level;
    logic       track_en;

    // Offset of the comparator model in quarter-microamps (one LSB is two)
    int offset_quarter_ua = 0;
    logic checking = 1'b0;
    int failures = 0;
    int unknown_outputs = 0;

    cal_fsm dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .decision       (decision),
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

    always #(PERIOD_NS / 2) clk = ~clk;

    // Compare in the low phase and hold across the rising edge
    always @(negedge clk)
        decision <= offset_quarter_ua > 2 * (int'(code) - 32);

    // Flag unknown outputs
    // Use an XOR reduction because $isunknown on a concatenation reports 1 in Icarus 13.
    always @(code or busy or done or cal_range or chop or level or track_en
             or posedge clk or negedge clk) begin
        #0;
        if (checking && ((^{code, busy, done, cal_range, chop, level, track_en}) === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL unknown output at %0t: code=%b busy=%b done=%b cal_range=%b chop=%b level=%b track_en=%b",
                     $time, code, busy, done, cal_range, chop, level, track_en);
        end
    end

    // Trial code of a reference search after some decisions
    function automatic int reference_code(input int offset, input int decided);
        int value;
        value = 32;
        for (int bit_index = 5; bit_index > 5 - decided && bit_index >= 0; bit_index--) begin
            if (!(offset > 2 * (value - 32)))
                value -= 1 << bit_index;
            if (bit_index > 0)
                value += 1 << (bit_index - 1);
        end
        return value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Check that the tracking outputs rest
    task automatic check_idle(input string label);
        if (chop !== 1'b0 || level !== 5'd16 || track_en !== 1'b0)
            fail($sformatf("%s: chop=%b level=%0d track_en=%b, expected 0, 16 and 0",
                           label, chop, level, track_en));
    endtask

    // Assert reset between clock edges and check the reset state
    task automatic apply_reset(input string label);
        @(posedge clk);
        #23;
        rst_n = 1'b0;
        #1;
        if (code !== 6'd32 || busy !== 1'b1 || done !== 1'b0 || cal_range !== 1'b0)
            fail($sformatf("%s: reset state code=%0d busy=%b done=%b cal_range=%b",
                           label, code, busy, done, cal_range));
        check_idle({label, " reset"});
        #30;
    endtask

    // Release reset and count rising edges up to done
    task automatic run_calibration(input string label, input int offset,
                                   input int expected_code, input logic expected_range);
        int cycles;
        int expected;
        offset_quarter_ua = offset;
        rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < 2 * CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (done !== 1'b1 && (busy !== 1'b1 || cal_range !== 1'b0))
                fail($sformatf("%s: busy=%b cal_range=%b before done", label, busy, cal_range));
            expected = reference_code(offset, cycles < FIRST_DECISION ? 0 : cycles - FIRST_DECISION + 1);
            if (code !== 6'(expected))
                fail($sformatf("%s: code %0d after edge %0d, expected %0d",
                               label, code, cycles, expected));
            check_idle($sformatf("%s edge %0d", label, cycles));
        end

        if (done !== 1'b1)
            fail($sformatf("%s: done never rose", label));
        if (cycles != EXPECTED_CYCLES || cycles > CYCLE_LIMIT)
            fail($sformatf("%s: %0d cycles, expected %0d", label, cycles, EXPECTED_CYCLES));
        if (code !== 6'(expected_code))
            fail($sformatf("%s: code %0d, expected %0d", label, code, expected_code));
        if (busy !== 1'b0 || cal_range !== expected_range)
            fail($sformatf("%s: busy=%b cal_range=%b, expected 0 and %b",
                           label, busy, cal_range, expected_range));

        // Hold the result with track low while the comparators and data toggle
        repeat (6) begin
            offset_quarter_ua = -offset_quarter_ua + 1;
            data = ~data;
            track_decision = data ^ decision;
            @(posedge clk);
            #1;
            if (code !== 6'(expected_code) || busy !== 1'b0 || done !== 1'b1
                    || cal_range !== expected_range)
                fail($sformatf("%s: result moved after done (code=%0d busy=%b done=%b)",
                               label, code, busy, done));
            check_idle({label, " after done"});
        end
        $display("case %s offset_ua=%0.2f code=%0d cal_range=%b cycles=%0d",
                 label, offset / 4.0, code, cal_range, cycles);
    endtask

    // Raise track after done and lower it again, with ones below the level
    // The table gives track_en, chop and level after each rising edge. Track rises
    // before edge 1 and falls before edge 13, and each passes two synchronising flops.
    task automatic track_start_stop(input string label, input int held_code,
                                    input logic held_range);
        logic       expected_enable [1:16] = '{0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0};
        logic       expected_chop   [1:16] = '{0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0};
        int         expected_level  [1:16] = '{16, 16, 16, 16, 16, 15, 15, 14, 14, 13, 13, 12, 12, 11, 16, 16};

        data = 1'b1;
        track_decision = 1'b0;
        @(negedge clk);
        #10 track = 1'b1;
        for (int edge_index = 1; edge_index <= 16; edge_index++) begin
            @(posedge clk);
            #1;
            if (track_en !== expected_enable[edge_index] || chop !== expected_chop[edge_index]
                    || level !== 5'(expected_level[edge_index]))
                fail($sformatf("%s: edge %0d track_en=%b chop=%b level=%0d, expected %b, %b and %0d",
                               label, edge_index, track_en, chop, level, expected_enable[edge_index],
                               expected_chop[edge_index], expected_level[edge_index]));
            if (code !== 6'(held_code) || busy !== 1'b0 || done !== 1'b1 || cal_range !== held_range)
                fail($sformatf("%s: edge %0d code=%0d busy=%b done=%b cal_range=%b while tracking ones",
                               label, edge_index, code, busy, done, cal_range));
            if (edge_index == 12) begin
                @(negedge clk);
                #10 track = 1'b0;
            end
        end
        data = 1'b0;
        $display("case %s code=%0d held, level down to %0d and back", label, code, expected_level[14]);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("reset at power-up");
        #0.5 rst_n = 1'b0;
        #0.5;
        checking = 1'b1;
        if (code !== 6'd32 || busy !== 1'b1 || done !== 1'b0 || cal_range !== 1'b0)
            fail("power-up reset state");
        #137;

        // Run known offsets, each after a reset
        run_calibration("zero", 0, 31, 1'b0);
        apply_reset("after done");
        run_calibration("plus_3u25", 13, 38, 1'b0);
        track_start_stop("track_start_stop", 38, 1'b0);
        apply_reset("after done");

        // Run the rest in the high range, set during reset
        range = 1'b1;
        run_calibration("minus_1u75", -7, 28, 1'b0);
        apply_reset("after done");
        run_calibration("plus_15u5", 62, 62, 1'b0);
        apply_reset("after done");
        run_calibration("plus_15u75", 63, 63, 1'b1);
        apply_reset("after done");
        run_calibration("plus_50u", 200, 63, 1'b1);
        apply_reset("after done");
        run_calibration("minus_15u25", -61, 1, 1'b0);
        apply_reset("after done");
        run_calibration("minus_15u5", -62, 0, 1'b1);
        apply_reset("after done");
        run_calibration("minus_50u", -200, 0, 1'b1);

        // Interrupt a calibration with reset
        apply_reset("after done");
        offset_quarter_ua = 45;
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        if (busy !== 1'b1 || done !== 1'b0)
            fail("interrupted case: not busy before the second reset");
        $display("reset in calibration at %0t with code=%0d", $time, code);
        apply_reset("in calibration");
        run_calibration("after_interrupt", -30, 16, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "calibration FSM failed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #200000;
        $fatal(1, "time-out after %0d failures", failures);
    end

endmodule
