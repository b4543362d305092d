* Calibration FSM co-simulation

* The deck must define .param vdd, because both thresholds and the output
* high level follow it. $ROOT is replaced by the project root before the run.
.subckt cal_fsm_cosim clk rst_n decision code5 code4 code3 code2 code1 code0
+ busy done cal_range vdd vss

* Input bridges
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(decision vss)]
+ [clk_digital rst_n_digital decision_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Icarus image
* Both vectors are MSB first: the first node of each list is bit [N-1].
afsm [clk_digital rst_n_digital decision_digital]
+ [code5_digital code4_digital code3_digital code2_digital code1_digital
+ code0_digital busy_digital done_digital cal_range_digital] fsm_image
.model fsm_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

* Output bridges
aoutputs [code5_digital code4_digital code3_digital code2_digital code1_digital
+ code0_digital busy_digital done_digital cal_range_digital]
+ [%vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+ %vd(code0 vss) %vd(busy vss) %vd(done vss) %vd(cal_range vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends cal_fsm_cosim
