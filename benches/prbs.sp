* Ortiva whole receiver, calibration, PRBS7 decode and reset cases

.param ith_current=7.9u
.param clock_start=49.5n
.include $ROOT/benches/include/receiver_rig.sp
.include $ROOT/benches/include/bias_sources.sp
vsupply vdd 0 {vdd}

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/prbs_light.sp

* Reset through 50 Ohm: released at 231 ns, asserted in data, and again in the middle of a calibration
vreset reset_source 0 PWL(0 0 230n 0 231n {vdd} 2450n {vdd} 2451n 0 2630n 0 2631n {vdd} 4480n {vdd} 4481n 0 4630n 0 4631n {vdd} 5080n {vdd} 5081n 0 5230n 0 5231n {vdd})

* Tracking off
vtrack track_source 0 0

* First range
vrange range_source 0 0

* DAC probe: a second DAC with its own bias cell and supply, stepped from
* code 0 to 63 at 100 ns into 0.5 V, so that the codes can be read at this
* corner's LSB
vprobe_supply probe_vdd vss {vdd}
iprobe_bias probe_vdd probe_ibias 20u
rprobe_shunt probe_vdd probe_ibias 100meg
xprobe_bias probe_ibias probe_vb probe_pbias probe_nbias probe_vdd vss bias
vprobe_code probe_code_drive vss PWL(0 0 100n 0 101n {vdd})
rprobe_code probe_code_drive probe_code 100
xprobe_unit probe_nbias probe_unit probe_vdd vss unit_source
xprobe_dac probe_code probe_code probe_code probe_code probe_code probe_code probe_ref probe_unit probe_vdd vss dac
vprobe_ref probe_ref vss 0.5

* KLU left every figure of prbs at tt unchanged in about 60 % of the sparse solver's time; not yet compared on this deck
.option klu

* CPU: the whole run's budget (150 CPU-minutes) asked for a looser reltol. At tt reltol 1e-3 against
* the configuration's 1e-4 gave the same errors, codes, cycles and DAC step, the supply current
* within 5 ppm, the eye 3.980 against 3.982 ns and the latency 1.417 against 1.409 ns, in
* 226 CPU-seconds run alone; so this deck runs at 1e-3, set in the control block

.control
option reltol=1e-3
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vsupply) i(vprobe_ref) v(xdut.xanalog.limit_p) v(xdut.xanalog.limit_n)
tran 50p 6900n 0 0.5n

* Supply current while decoding the first PRBS
meas tran idd_average avg i(vsupply) from=1900n to=2408n
let idd_ma = -idd_average * 1e3
print idd_ma

* LSB of the probe DAC, for ortiva.prbs_figures
meas tran probe_code0 avg i(vprobe_ref) from=50n to=95n
meas tran probe_code63 avg i(vprobe_ref) from=150n to=195n
let dac_lsb_ua = abs(probe_code63 - probe_code0) / 63 * 1e6
print dac_lsb_ua
print dac_lsb_ua > dac_lsb.txt

set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.xanalog.limit_p) v(xdut.xanalog.limit_n)
.endc
.end
