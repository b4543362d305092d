// Offset calibration FSM

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       cal_range
);

    typedef enum logic [1:0] {
        LOAD     = 2'd0,
        SEARCH   = 2'd1,
        FINISHED = 2'd2
    } state_t;

    logic [1:0] release_sync;
    state_t     state;
    logic [5:0] trial;
    logic [5:0] kept_code;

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

    // Successive approximation, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= LOAD;
            trial     <= 6'b100000;
            code      <= 6'd32;
            busy      <= 1'b1;
            done      <= 1'b0;
            cal_range <= 1'b0;
        end else if (release_sync[1]) begin
            case (state)
                LOAD: begin
                    trial <= 6'b100000;
                    code  <= 6'd32;
                    state <= SEARCH;
                end

                SEARCH: begin
                    if (trial[0]) begin
                        code      <= kept_code;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        cal_range <= (kept_code == 6'd0) || (kept_code == 6'd63);
                        state     <= FINISHED;
                    end else begin
                        code  <= kept_code | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
