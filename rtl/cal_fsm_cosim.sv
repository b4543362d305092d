// Calibration FSM for d_cosim

`timescale 1ns / 1ps

module cal_fsm_cosim (
    input  logic [6:0]  inputs,
    output logic [15:0] outputs
);

    // Map the vectors MSB first
    cal_fsm fsm (
        .clk            (inputs[6]),
        .rst_n          (inputs[5]),
        .decision       (inputs[4]),
        .track          (inputs[3]),
        .data           (inputs[2]),
        .track_decision (inputs[1]),
        .range          (inputs[0]),
        .code           (outputs[15:10]),
        .busy           (outputs[9]),
        .done           (outputs[8]),
        .cal_range      (outputs[7]),
        .chop           (outputs[6]),
        .level          (outputs[5:1]),
        .track_en       (outputs[0])
    );

endmodule
