* Ortiva whole receiver, calibration, PRBS7 decode and reset cases

.param ith_current=7.9u
.include $ROOT/benches/include/receiver_rig.sp
vsupply vdd 0 {vdd}

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/prbs_light.sp

* Reset through 50 Ohm: released at 231 ns, asserted in data, and again in the middle of a calibration
vreset reset_source 0 PWL(0 0 230n 0 231n {vdd} 2450n {vdd} 2451n 0 2630n 0 2631n {vdd} 4480n {vdd} 4481n 0 4630n 0 4631n {vdd} 5080n {vdd} 5081n 0 5230n 0 5231n {vdd})

.control
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vsupply)
tran 50p 6900n 0 0.5n

* Supply current while decoding the first PRBS
meas tran idd_average avg i(vsupply) from=1900n to=2408n
let idd_ma = -idd_average * 1e3
print idd_ma

set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
