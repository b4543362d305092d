// Co-simulation top testbench

`timescale 1ns / 1ps

module cal_fsm_cosim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision = 1'b0;
    logic [8:0] outputs;
    logic [5:0] code;
    logic       busy;
    logic       done;
    logic       cal_range;
    int         failures = 0;
    int         seed = 7;

    cal_fsm_cosim wrapped (
        .inputs  ({clk, rst_n, decision}),
        .outputs (outputs)
    );

    cal_fsm direct (
        .clk       (clk),
        .rst_n     (rst_n),
        .decision  (decision),
        .code      (code),
        .busy      (busy),
        .done      (done),
        .cal_range (cal_range)
    );

    always #50 clk = ~clk;

    // Drive random decisions and resets
    always @(negedge clk) begin
        decision <= $urandom(seed) % 2;
        if ($time > 300 && $urandom(seed) % 23 == 0)
            rst_n <= 1'b0;
        else if ($time > 120)
            rst_n <= 1'b1;
    end

    // Compare the vector with the direct outputs
    always @(posedge clk or negedge clk) begin
        #1;
        if (outputs !== {code, busy, done, cal_range}) begin
            failures++;
            $display("FAIL at %0t: outputs=%b direct=%b", $time, outputs,
                     {code, busy, done, cal_range});
        end
    end

    initial begin
        #20000;
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "vector map failed");
        $finish;
    end

endmodule
