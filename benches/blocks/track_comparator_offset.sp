Ortiva tracking comparator input offset, driven by the tracking stage

* Tighten the tolerances, because at the defaults a decision on a few mV follows numerical noise
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

vsupply vdd 0 {vdd}

* Bias current, 100 MOhm across
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* Common mode of the first la_stage's outputs, from a reference chain at the TIA's
* output common mode at the chain's balance, as the model bench finds it at tt
.param tia_common_volts=0.70
vtia_common tia_common 0 {tia_common_volts}
xreference_input tia_common tia_common reference1_p reference1_n nbias vdd 0 la_input
xreference_stage reference1_p reference1_n reference2_p reference2_n nbias vdd 0 la_stage
bstage2_common stage2_common 0 V = (v(reference2_p) + v(reference2_n)) / 2

* Input difference: a bounded servo that balances the stage's outputs for the
* operating point, then the stage's own crossing plus a ramp of +-150 mV, 2 mV a cycle.
* The ramp is wide because the comparator's kickback into the stage's outputs, which
* differ in load, shifts the trip by tens of millivolts.
vservo servo 0 1
vcentre centre 0 0
vramp ramp 0 PWL(0 -150m 1u -150m 16u 150m 31u -150m)
bdifference difference 0 V = v(servo) * tanh(1e4 * (v(track_n) - v(track_p))) + (1 - v(servo)) * (v(centre) + v(ramp))
bdrive_p drive_p 0 V = v(stage2_common) + v(difference) / 2
bdrive_n drive_n 0 V = v(stage2_common) - v(difference) / 2
rdrive_p drive_p stage2_p 100
rdrive_n drive_n stage2_n 100

* Tracking stage at level 16 with chop low, and its comparator, as in the receiver
vchop chop_drive 0 0
rchop chop_drive chop 100
vlevel4 level4_drive 0 {vdd}
rlevel4 level4_drive level4 100
vlevel_low level_low_drive 0 0
rlevel3 level_low_drive level3 100
rlevel2 level_low_drive level2 100
rlevel1 level_low_drive level1 100
rlevel0 level_low_drive level0 100
xtrack stage2_p stage2_n chop level4 level3 level2 level1 level0 track_p track_n nbias vdd 0 track_stage
cwire_track_p track_p 0 5f
cwire_track_n track_n 0 5f
xtracker track_p track_n clk track_en track_decision vdd 0 strongarm
ctrack_decision track_decision 0 5f

* Clock at 10 MHz through 50 Ohm, falling at 50 ns + k 100 ns; track_en high through 100 Ohm
vclock clock_drive 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
rclock clock_drive clk 50
vtrack_en track_en_drive 0 {vdd}
rtrack_en track_en_drive track_en 100

.control
set num_threads=1

* Find the stage's own crossing, then ramp about it with the servo off
op
let crossing = v(difference)
let track_crossing_mv = crossing * 1e3
print track_crossing_mv
alter vcentre dc = $&crossing
alter vservo dc = 0
save clk track_decision difference
tran 1n 31.2u

* First evaluation that decides high on the way up, and low on the way down
meas tran rise_time when v(track_decision)=0.9 rise=1 td=1u
meas tran fall_time when v(track_decision)=0.9 fall=1 td=16u
let rise_edge = 50n + floor((rise_time - 50n) / 100n) * 100n
let fall_edge = 50n + floor((fall_time - 50n) / 100n) * 100n
let rise_before = rise_edge - 2n
let rise_earlier = rise_edge - 102n
let fall_before = fall_edge - 2n
let fall_earlier = fall_edge - 102n
meas tran up_high find v(difference) at=$&rise_before
meas tran up_low find v(difference) at=$&rise_earlier
meas tran down_low find v(difference) at=$&fall_before
meas tran down_high find v(difference) at=$&fall_earlier

* Trip point midway between each pair of evaluations, then the mean of both ramps
let trip_up = (up_high + up_low) / 2
let trip_down = (down_low + down_high) / 2
let track_trip_mv = (trip_up + trip_down) / 2 * 1e3
let track_hysteresis_mv = (trip_up - trip_down) * 1e3
print track_trip_mv track_hysteresis_mv
.endc
.end
