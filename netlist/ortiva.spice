* Ortiva receiver top level

* Analog part with the logic's ports brought out
.subckt ortiva_analog pd ith ibias clk data cal_done decision code5 code4 code3 code2 code1 code0 busy done vdd vss
xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 out ref_out nbias vdd vss frontend
xlimiter out ref_out limit_p limit_n data nbias vdd vss limiter
xcomparator limit_p limit_n clk busy decision vdd vss strongarm

* Buffer done to the pin, two inverters sized for a 50 fF load
xdone_n1 done_b done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_p1 done_b done vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_n2 cal_done done_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdone_p2 cal_done done_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Estimated wire loads
cwire_decision decision vss 5f
.ends

* Whole receiver with the calibration logic
.subckt ortiva pd ith ibias clk rst_n data cal_done vdd vss
xanalog pd ith ibias clk data cal_done decision code5 code4 code3 code2 code1 code0 busy done vdd vss ortiva_analog
xlogic clk rst_n decision code5 code4 code3 code2 code1 code0 busy done cal_range vdd vss cal_fsm_cosim
.ends
