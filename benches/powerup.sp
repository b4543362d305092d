* Ortiva power-up: supply ramp from zero, reset release, calibration and a 32-bit segment

.param ith_current=7.9u
.param clock_start=1049.5n
.include $ROOT/benches/include/receiver_rig.sp
.include $ROOT/benches/include/bias_mirrors.sp

* Supply ramps from 0 in 1 us
vsupply vdd 0 PWL(0 0 1u {vdd})

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/powerup_light.sp

* Reset held low through 50 Ohm until 2 us
vreset reset_source 0 PWL(0 0 2000n 0 2001n {vdd})

* Tracking off
vtrack track_source 0 0

* First range
vrange range_source 0 0

* KLU left every figure of prbs at tt unchanged in about 60 % of the sparse solver's time; not yet compared on this deck
.option klu

* CPU: the whole run's budget (150 CPU-minutes) asked for a looser reltol. At tt reltol 1e-3 against
* the configuration's 1e-4 gave the same errors, cycles and code, the eye 3.883 against 3.882 ns
* and the latency 1.486 against 1.482 ns, in 80 CPU-seconds run alone; so this deck runs at 1e-3,
* set in the control block

.control
option reltol=1e-3
* Start every node at 0 V: uic skips the operating point
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
tran 50p 4100n 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
