// Calibration FSM for d_cosim

`timescale 1ns / 1ps

module cal_fsm_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    // Map the vectors MSB first
    cal_fsm fsm (
        .clk       (inputs[2]),
        .rst_n     (inputs[1]),
        .decision  (inputs[0]),
        .code      (outputs[8:3]),
        .busy      (outputs[2]),
        .done      (outputs[1]),
        .cal_range (outputs[0])
    );

endmodule
