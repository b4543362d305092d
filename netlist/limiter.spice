* Ortiva limiter

.subckt limiter inp inn outp outn data chop level4 level3 level2 level1 level0 track_p track_n nbias vdd vss
xinput inp inn stage1_p stage1_n nbias vdd vss la_input
xstage2 stage1_p stage1_n stage2_p stage2_n nbias vdd vss la_stage
xstage3 stage2_p stage2_n outp outn nbias vdd vss la_stage
xbuffer outp outn data nbias vdd vss out_buffer

* Tracking tap on the first la_stage's outputs
xtrack stage2_p stage2_n chop level4 level3 level2 level1 level0 track_p track_n nbias vdd vss track_stage

* Estimated wire loads
cwire_stage1_p stage1_p vss 7f
cwire_stage1_n stage1_n vss 7f
cwire_stage2_p stage2_p vss 10f
cwire_stage2_n stage2_n vss 10f
cwire_out_p outp vss 5f
cwire_out_n outn vss 5f
cwire_track_p track_p vss 5f
cwire_track_n track_n vss 5f
.ends
