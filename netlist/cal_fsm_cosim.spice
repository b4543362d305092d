* Calibration FSM co-simulation

* The deck must define .param vdd, because the bridges' thresholds and output
* high level follow it. $ROOT is replaced by the project root before the run.

* Output driver: two inverters on the receiver's supply, sized as a minimum
* standard-cell buffer (1/0.15 PMOS, 0.5/0.15 NMOS)
.subckt fsm_driver in out vdd vss
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1
.ends fsm_driver

.subckt cal_fsm_cosim clk rst_n decision track data track_decision range code5 code4 code3 code2 code1 code0
+ busy done cal_range chop level4 level3 level2 level1 level0 track_en vdd vss

* Input bridges
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(decision vss) %vd(track vss) %vd(data vss) %vd(track_decision vss)
+ %vd(range vss)]
+ [clk_digital rst_n_digital decision_digital track_digital data_digital track_decision_digital range_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Icarus image
* Both vectors are MSB first: the first node of each list is bit [N-1].
afsm [clk_digital rst_n_digital decision_digital track_digital data_digital track_decision_digital range_digital]
+ [code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital
+ busy_digital done_digital cal_range_digital chop_digital level4_digital level3_digital level2_digital level1_digital level0_digital track_en_digital] fsm_image
.model fsm_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

* Output bridges
aoutputs [code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital
+ busy_digital done_digital cal_range_digital chop_digital level4_digital level3_digital level2_digital level1_digital level0_digital track_en_digital]
+ [%vd(code5_bridge vss) %vd(code4_bridge vss) %vd(code3_bridge vss) %vd(code2_bridge vss)
+ %vd(code1_bridge vss) %vd(code0_bridge vss) %vd(busy_bridge vss) %vd(done_bridge vss)
+ %vd(cal_range_bridge vss) %vd(chop_bridge vss) %vd(level4_bridge vss) %vd(level3_bridge vss)
+ %vd(level2_bridge vss) %vd(level1_bridge vss) %vd(level0_bridge vss) %vd(track_en_bridge vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Drive every output from the receiver's supply, so that the levels follow it
* while it ramps
xdrive_code5 code5_bridge code5 vdd vss fsm_driver
xdrive_code4 code4_bridge code4 vdd vss fsm_driver
xdrive_code3 code3_bridge code3 vdd vss fsm_driver
xdrive_code2 code2_bridge code2 vdd vss fsm_driver
xdrive_code1 code1_bridge code1 vdd vss fsm_driver
xdrive_code0 code0_bridge code0 vdd vss fsm_driver
xdrive_busy busy_bridge busy vdd vss fsm_driver
xdrive_done done_bridge done vdd vss fsm_driver
xdrive_cal_range cal_range_bridge cal_range vdd vss fsm_driver
xdrive_chop chop_bridge chop vdd vss fsm_driver
xdrive_level4 level4_bridge level4 vdd vss fsm_driver
xdrive_level3 level3_bridge level3 vdd vss fsm_driver
xdrive_level2 level2_bridge level2 vdd vss fsm_driver
xdrive_level1 level1_bridge level1 vdd vss fsm_driver
xdrive_level0 level0_bridge level0 vdd vss fsm_driver
xdrive_track_en track_en_bridge track_en vdd vss fsm_driver

.ends cal_fsm_cosim
