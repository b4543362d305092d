* Ortiva whole receiver, calibration and PRBS7 decode at 8 uA peak

.param ith_current=4u
.param clock_start=49.5n
.include $ROOT/benches/include/receiver_rig.sp
.include $ROOT/benches/include/bias_sources.sp
vsupply vdd 0 {vdd}

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/prbs_low_light.sp

* Reset through 50 Ohm, released at 231 ns
vreset reset_source 0 PWL(0 0 230n 0 231n {vdd})

* Tracking off
vtrack track_source 0 0

* First range
vrange range_source 0 0

* KLU left every figure of prbs at tt unchanged in about 60 % of the sparse solver's time; not yet compared on this deck
.option klu

.control
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
tran 50p 2450n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
