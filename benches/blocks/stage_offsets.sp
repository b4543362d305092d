Ortiva limiter and tracking stage input offsets at DC

vsupply vdd 0 {vdd}

* Bias current, 100 MOhm across
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* TIA output common mode at the chain's balance, as the model bench finds it at tt
.param tia_common_volts=0.70
vtia_common tia_common 0 {tia_common_volts}

* Common modes down the chain, from a reference chain driven at the TIA's common mode
xreference_input tia_common tia_common reference1_p reference1_n nbias vdd 0 la_input
xreference_stage reference1_p reference1_n reference2_p reference2_n nbias vdd 0 la_stage
bstage1_common stage1_common 0 V = (v(reference1_p) + v(reference1_n)) / 2
bstage2_common stage2_common 0 V = (v(reference2_p) + v(reference2_n)) / 2

* Each block under test driven by its own difference about its common mode, through
* 100 Ohm, which a servo of gain 1e4 sets to balance the block's outputs. The servo
* is bounded to 1 V, because an unbounded one can run off to megavolts.
vservo_sign servo_sign 0 1
binput_difference input_difference 0 V = tanh(1e4 * (v(input_out_n) - v(input_out_p)))
binput_p input_drive_p 0 V = v(tia_common) + v(input_difference) / 2
binput_n input_drive_n 0 V = v(tia_common) - v(input_difference) / 2
rinput_p input_drive_p input_p 100
rinput_n input_drive_n input_n 100
xinput input_p input_n input_out_p input_out_n nbias vdd 0 la_input

bstage2_difference stage2_difference 0 V = tanh(1e4 * (v(stage2_out_n) - v(stage2_out_p)))
bstage2_p stage2_drive_p 0 V = v(stage1_common) + v(stage2_difference) / 2
bstage2_n stage2_drive_n 0 V = v(stage1_common) - v(stage2_difference) / 2
rstage2_p stage2_drive_p stage2_p 100
rstage2_n stage2_drive_n stage2_n 100
xstage2 stage2_p stage2_n stage2_out_p stage2_out_n nbias vdd 0 la_stage

bstage3_difference stage3_difference 0 V = tanh(1e4 * (v(stage3_out_n) - v(stage3_out_p)))
bstage3_p stage3_drive_p 0 V = v(stage2_common) + v(stage3_difference) / 2
bstage3_n stage3_drive_n 0 V = v(stage2_common) - v(stage3_difference) / 2
rstage3_p stage3_drive_p stage3_p 100
rstage3_n stage3_drive_n stage3_n 100
xstage3 stage3_p stage3_n stage3_out_p stage3_out_n nbias vdd 0 la_stage

* Tracking stage at level 16, its servo turned over with the chopper
btrack_difference track_difference 0 V = tanh(1e4 * v(servo_sign) * (v(track_out_n) - v(track_out_p)))
btrack_p track_drive_p 0 V = v(stage2_common) + v(track_difference) / 2
btrack_n track_drive_n 0 V = v(stage2_common) - v(track_difference) / 2
rtrack_p track_drive_p track_p 100
rtrack_n track_drive_n track_n 100
vchop chop_drive 0 0
rchop chop_drive chop 100
vlevel4 level4_drive 0 {vdd}
rlevel4 level4_drive level4 100
vlevel_low level_low_drive 0 0
rlevel3 level_low_drive level3 100
rlevel2 level_low_drive level2 100
rlevel1 level_low_drive level1 100
rlevel0 level_low_drive level0 100
xtrack track_p track_n chop level4 level3 level2 level1 level0 track_out_p track_out_n nbias vdd 0 track_stage

.control
set num_threads=1

* Balance every block at once, chop low, then the tracking stage with chop high
op
let input_crossing_mv = v(input_difference) * 1e3
let stage2_crossing_mv = v(stage2_difference) * 1e3
let stage3_crossing_mv = v(stage3_difference) * 1e3
let track_low_mv = v(track_difference) * 1e3
let input_residue_mv = 1e3 * (v(input_out_p) - v(input_out_n))
let stage2_residue_mv = 1e3 * (v(stage2_out_p) - v(stage2_out_n))
let stage3_residue_mv = 1e3 * (v(stage3_out_p) - v(stage3_out_n))
let track_low_residue_mv = 1e3 * (v(track_out_p) - v(track_out_n))
print input_crossing_mv stage2_crossing_mv stage3_crossing_mv track_low_mv
print input_residue_mv stage2_residue_mv stage3_residue_mv track_low_residue_mv
alter vchop dc = {vdd}
alter vservo_sign dc = -1
op
let track_high_mv = v(track_difference) * 1e3
let track_high_residue_mv = 1e3 * (v(track_out_p) - v(track_out_n))
print track_high_mv track_high_residue_mv
.endc
.end
