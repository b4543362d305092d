* Ortiva range switch while decoding, recalibration and second-range PRBS7

.param ith_current=15.8u
.param clock_start=49.5n
.include $ROOT/benches/include/receiver_rig.sp
.include $ROOT/benches/include/bias_sources.sp
vsupply vdd 0 {vdd}

* Second-range photodiode: 2 pF more on the rig's, 4 pF in all
cphoto_added cathode vss 2p

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/range_switch_light.sp

* Reset through 50 Ohm: released at 231 ns, pulsed with the input dark after the range change
vreset reset_source 0 PWL(0 0 230n 0 231n {vdd} 2420n {vdd} 2421n 0 2630n 0 2631n {vdd})

* Tracking off
vtrack track_source 0 0

* Range raised at 2 us, while the first segment is decoded
vrange range_source 0 PWL(0 0 2000n 0 2001n {vdd})

.option klu

.control
option reltol=1e-3
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vsupply)
tran 50p 4850n 0 0.5n

* Supply current while decoding in the second range
meas tran idd_average avg i(vsupply) from=4350n to=4800n
let range2_idd_ma = -idd_average * 1e3
print range2_idd_ma

set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
