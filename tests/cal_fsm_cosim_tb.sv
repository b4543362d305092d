// Co-simulation top testbench

`timescale 1ns / 1ps

module cal_fsm_cosim_tb;

    localparam int KNOWN_EDGES = 34;
    localparam int RANDOM_CYCLES = 4000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        decision = 1'b0;
    logic        track = 1'b0;
    logic        data = 1'b0;
    logic        track_decision = 1'b0;
    logic        range = 1'b0;
    logic [15:0] outputs;
    logic [5:0]  code;
    logic        busy;
    logic        done;
    logic        cal_range;
    logic        chop;
    logic [4:0]  level;
    logic        track_en;
    logic        comparing = 1'b0;
    logic [15:0] seen_low = '0;
    logic [15:0] seen_high = '0;
    int          failures = 0;
    int          seed = 7;

    cal_fsm_cosim wrapped (
        .inputs  ({clk, rst_n, decision, track, data, track_decision, range}),
        .outputs (outputs)
    );

    cal_fsm direct (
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

    always #50 clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %s", message);
    endtask

    // Known vector after each rising edge, fields {code, busy, done, cal_range, chop, level, track_en}
    // Track is high from the release. The search reads decisions 1, 0, 1, 1, 0, 1 and ends at
    // code 45, then tracking takes ones (data 1) below the level (track_decision 0), so the level
    // falls by one every second edge. Track falls before edge 20 and the tracking outputs clear
    // two edges later. A second calibration with every decision 1 ends at 63 with cal_range set.
    logic [15:0] known [1:KNOWN_EDGES] = '{
        16'b100000_1_0_0_0_10000_0,   // 1, reset synchroniser
        16'b100000_1_0_0_0_10000_0,
        16'b100000_1_0_0_0_10000_0,   // 3, load
        16'b110000_1_0_0_0_10000_0,   // 4, bit 5 kept
        16'b101000_1_0_0_0_10000_0,
        16'b101100_1_0_0_0_10000_0,
        16'b101110_1_0_0_0_10000_0,
        16'b101101_1_0_0_0_10000_0,
        16'b101101_0_1_0_0_10000_0,   // 9, done at 45
        16'b101101_0_1_0_0_10000_1,   // 10, tracking
        16'b101101_0_1_0_1_10000_1,
        16'b101101_0_1_0_0_10000_1,
        16'b101101_0_1_0_1_01111_1,   // 13, first used one
        16'b101101_0_1_0_0_01111_1,
        16'b101101_0_1_0_1_01110_1,
        16'b101101_0_1_0_0_01110_1,
        16'b101101_0_1_0_1_01101_1,
        16'b101101_0_1_0_0_01101_1,
        16'b101101_0_1_0_1_01100_1,
        16'b101101_0_1_0_0_01100_1,   // 20, track fell before this edge
        16'b101101_0_1_0_1_01011_1,
        16'b101101_0_1_0_0_10000_0,   // 22, tracking stopped
        16'b101101_0_1_0_0_10000_0,
        16'b100000_1_0_0_0_10000_0,   // 24, after the second reset
        16'b100000_1_0_0_0_10000_0,
        16'b100000_1_0_0_0_10000_0,
        16'b110000_1_0_0_0_10000_0,
        16'b111000_1_0_0_0_10000_0,
        16'b111100_1_0_0_0_10000_0,
        16'b111110_1_0_0_0_10000_0,
        16'b111111_1_0_0_0_10000_0,
        16'b111111_0_1_1_0_10000_0,   // 32, done at 63
        16'b111111_0_1_1_0_10000_0,
        16'b111111_0_1_1_0_10000_0
    };

    // Decision for each known edge, read at that edge
    logic known_decision [1:KNOWN_EDGES] = '{
        0, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
        0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0
    };

    // Compare the vector with the direct outputs and note each bit's values
    always @(posedge clk or negedge clk) begin
        #1;
        if (comparing) begin
            if (outputs !== {code, busy, done, cal_range, chop, level, track_en})
                fail($sformatf("at %0t: outputs=%b direct=%b", $time, outputs,
                               {code, busy, done, cal_range, chop, level, track_en}));
            seen_low |= ~outputs;
            seen_high |= outputs;
        end
    end

    initial begin
        // Check the reset vector
        $display("known pattern on the wrapper");
        #10 rst_n = 1'b0;
        #1;
        if (outputs !== 16'b100000_1_0_0_0_10000_0)
            fail($sformatf("reset vector %b", outputs));

        // Follow the known sequence edge by edge
        track = 1'b1;
        data = 1'b1;
        #109 rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= KNOWN_EDGES; edge_index++) begin
            decision = known_decision[edge_index];
            @(posedge clk);
            #1;
            if (outputs !== known[edge_index])
                fail($sformatf("known edge %0d: outputs %b, expected %b",
                               edge_index, outputs, known[edge_index]));
            #30;

            // Lower track before edge 20, reset before edge 24
            if (edge_index == 19)
                track = 1'b0;
            if (edge_index == 23) begin
                rst_n = 1'b0;
                #1;
                if (outputs !== 16'b100000_1_0_0_0_10000_0)
                    fail($sformatf("second reset vector %b", outputs));
                #9 rst_n = 1'b1;
            end
        end
        $display("known pattern done with %0d failures", failures);

        // Drive every input at random and compare with a direct instance
        $display("random inputs against a direct instance for %0d cycles", RANDOM_CYCLES);
        comparing = 1'b1;
        repeat (RANDOM_CYCLES) begin
            @(negedge clk);
            #10;
            decision = $urandom(seed) % 2;
            track_decision = $urandom(seed) % 2;
            if ($urandom(seed) % 40 == 0)
                track = ~track;
            if ($urandom(seed) % 1000 == 0)
                range = ~range;
            if ($urandom(seed) % 600 == 0) begin
                rst_n = 1'b0;
                #5 rst_n = 1'b1;
            end
            #15 data = $urandom(seed) % 2;
        end
        comparing = 1'b0;

        // Each output bit must have taken both values, or a swap could hide
        if ((seen_low & seen_high) !== 16'hffff)
            fail($sformatf("output bits never toggled: %b", ~(seen_low & seen_high)));

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "vector map failed");
        $finish;
    end

endmodule
