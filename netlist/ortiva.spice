* Ortiva receiver top level

* Analog part with the logic's ports brought out
.subckt ortiva_analog pd ith ibias clk range data cal_done decision code5 code4 code3 code2 code1 code0 busy done
+ chop level4 level3 level2 level1 level0 track_en track_decision vdd vss
xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd vss frontend
xlimiter out ref_out limit_p limit_n data chop level4 level3 level2 level1 level0 track_p track_n nbias vdd vss limiter
xcomparator limit_p limit_n clk busy decision vdd vss strongarm

* Tracking comparator, evaluating in the low phase while track_en is high
xtracker track_p track_n clk track_en track_decision vdd vss strongarm

* Buffer done to the pin
xdone done cal_done vdd vss done_buffer

* Estimated wire loads
cwire_decision decision vss 5f
cwire_track_decision track_decision vss 5f
.ends

* Whole receiver with the calibration logic
.subckt ortiva pd ith ibias clk rst_n track range data cal_done vdd vss
xanalog pd ith ibias clk range data cal_done decision code5 code4 code3 code2 code1 code0 busy done
+ chop level4 level3 level2 level1 level0 track_en track_decision vdd vss ortiva_analog
xlogic clk rst_n decision track data track_decision range code5 code4 code3 code2 code1 code0 busy done cal_range
+ chop level4 level3 level2 level1 level0 track_en vdd vss cal_fsm_cosim
.ends
