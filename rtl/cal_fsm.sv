// Offset calibration FSM

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       track,
    input  logic       data,
    input  logic       track_decision,
    input  logic       range,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       cal_range,
    output logic       chop,
    output logic [4:0] level,
    output logic       track_en
);

    typedef enum logic [1:0] {
        LOAD     = 2'd0,
        SEARCH   = 2'd1,
        FINISHED = 2'd2
    } state_t;

    localparam logic [4:0] LEVEL_START = 5'd16;
    localparam int         COUNT_LIMIT = 8;

    logic [1:0] release_sync;
    state_t     state;
    logic [5:0] trial;
    logic [5:0] kept_code;

    logic [1:0] range_sync;
    logic       range_loaded;
    logic       range_moved;
    logic       range_changed;

    logic [1:0]        track_sync;
    logic              tracking;
    logic              class_captured;
    logic [1:0]        class_sync;
    logic [1:0]        chop_delay;
    logic [1:0]        above_delay;
    logic [1:0]        sample_valid;
    logic              sample_class;
    logic              sample_chop;
    logic              sample_above;
    logic              sample_used;
    logic              one_waiting;
    logic              one_above;
    logic              zero_waiting;
    logic              zero_above;
    logic signed [4:0] count;
    logic signed [4:0] count_next;
    logic              pair_done;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Keep or clear the trial bit
    // decision is sampled without a synchroniser on purpose: the comparator
    // resolves in the low phase and holds its result across the rising edge.
    assign kept_code = decision ? code : (code & ~trial);

    // Synchronise the track pin
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            track_sync <= 2'b00;
        else
            track_sync <= {track_sync[0], track};
    end

    assign tracking = (state == FINISHED) && track_sync[1];

    // Synchronise the range pin
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            range_sync <= 2'b00;
        else
            range_sync <= {range_sync[0], range};
    end

    // Hold the calibration once the range differs from the one it started in
    // The flag stays set until rst_n, because a new search in data would land on a
    // random code. LOAD can take the range from the second flop because the two
    // release edges have already filled it from the pin.
    assign range_moved = (state != LOAD) && (range_sync[1] != range_loaded);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            range_changed <= 1'b0;
        else if (range_moved)
            range_changed <= 1'b1;
    end

    // Catch the class of each sample where the comparator samples its level
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            class_captured <= 1'b0;
        else
            class_captured <= data;
    end

    // Align chop and the tracking comparator with the class's two synchronising flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            class_sync   <= 2'b00;
            chop_delay   <= 2'b00;
            above_delay  <= 2'b00;
            sample_valid <= 2'b00;
        end else begin
            class_sync   <= {class_sync[0], class_captured};
            chop_delay   <= {chop_delay[0], chop};
            above_delay  <= {above_delay[0], track_decision};
            sample_valid <= tracking ? {sample_valid[0], track_en} : 2'b00;
        end
    end

    // Use a one taken with chop low and a zero taken with chop high, so that
    // both classes reach the comparator with the same sign
    assign sample_class = class_sync[1];
    assign sample_chop  = chop_delay[1];
    assign sample_above = above_delay[1];
    assign sample_used  = sample_valid[1] && (sample_class != sample_chop);

    // Pair the first used one and the first used zero after the last pair
    always_comb begin
        pair_done  = 1'b0;
        count_next = count;
        if (sample_used) begin
            if (sample_class && zero_waiting) begin
                pair_done = 1'b1;
                if (sample_above && !zero_above)
                    count_next = count + 5'sd1;
                else if (!sample_above && zero_above)
                    count_next = count - 5'sd1;
            end else if (!sample_class && one_waiting) begin
                pair_done = 1'b1;
                if (one_above && !sample_above)
                    count_next = count + 5'sd1;
                else if (!one_above && sample_above)
                    count_next = count - 5'sd1;
            end
        end
    end

    // Successive approximation, MSB first, then tracking while track is high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= LOAD;
            trial        <= 6'b100000;
            code         <= 6'd32;
            busy         <= 1'b1;
            done         <= 1'b0;
            cal_range    <= 1'b0;
            range_loaded <= 1'b0;
            chop         <= 1'b0;
            level        <= LEVEL_START;
            track_en     <= 1'b0;
            one_waiting  <= 1'b0;
            one_above    <= 1'b0;
            zero_waiting <= 1'b0;
            zero_above   <= 1'b0;
            count        <= 5'sd0;
        end else if (release_sync[1]) begin
            case (state)
                LOAD: begin
                    trial        <= 6'b100000;
                    code         <= 6'd32;
                    range_loaded <= range_sync[1];
                    state        <= SEARCH;
                end

                SEARCH: begin
                    if (trial[0]) begin
                        code      <= kept_code;
                        busy      <= 1'b0;
                        done      <= !range_changed;
                        cal_range <= (kept_code == 6'd0) || (kept_code == 6'd63);
                        state     <= FINISHED;
                    end else begin
                        code  <= kept_code | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end

                default: begin
                    state <= FINISHED;
                    if (!tracking) begin
                        // Stop tracking and start afresh when it is enabled again
                        chop         <= 1'b0;
                        level        <= LEVEL_START;
                        track_en     <= 1'b0;
                        one_waiting  <= 1'b0;
                        zero_waiting <= 1'b0;
                        count        <= 5'sd0;
                    end else begin
                        track_en <= 1'b1;
                        chop     <= track_en ? ~chop : 1'b0;

                        // Move the level one step towards every used sample
                        if (sample_used) begin
                            if (sample_above && level != 5'd31)
                                level <= level + 5'd1;
                            else if (!sample_above && level != 5'd0)
                                level <= level - 5'd1;
                        end

                        // Keep the first used sample of each class until its pair completes
                        if (pair_done) begin
                            one_waiting  <= 1'b0;
                            zero_waiting <= 1'b0;
                        end else if (sample_used && sample_class && !one_waiting) begin
                            one_waiting <= 1'b1;
                            one_above   <= sample_above;
                        end else if (sample_used && !sample_class && !zero_waiting) begin
                            zero_waiting <= 1'b1;
                            zero_above   <= sample_above;
                        end

                        // Step the code once the pairs agree eight times more one way
                        // A larger one than zero means the signal sits high, which a
                        // higher code pulls down, as in the search.
                        if (count_next == COUNT_LIMIT || count_next == -COUNT_LIMIT) begin
                            count <= 5'sd0;
                            if (count_next == COUNT_LIMIT && code != 6'd63) begin
                                code      <= code + 6'd1;
                                cal_range <= (code + 6'd1) == 6'd63;
                            end else if (count_next == -COUNT_LIMIT && code != 6'd0) begin
                                code      <= code - 6'd1;
                                cal_range <= (code - 6'd1) == 6'd0;
                            end
                        end else begin
                            count <= count_next;
                        end
                    end
                end
            endcase

            // Drop done on a range change, and keep it low until rst_n
            if (range_moved)
                done <= 1'b0;
        end
    end

endmodule
