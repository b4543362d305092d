* Ortiva background tracking in the second range, a record outside CI

.param ith_current=15.8u
.param clock_start=49.5n
.include $ROOT/benches/include/receiver_rig.sp
.include $ROOT/benches/include/bias_sources.sp
vsupply vdd 0 {vdd}

* Second-range photodiode: 2 pF more on the rig's, 4 pF in all
cphoto_added cathode vss 2p

* Light in watts and dark offset current, from ortiva/schedule.py
.include $ROOT/build/stimuli/track_range2_light.sp

* Reset through 50 Ohm, released once; tracking on from the start
vreset reset_source 0 PWL(0 0 230n 0 231n {vdd})
vtrack track_source 0 {vdd}

* Second range from the start
vrange range_source 0 {vdd}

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

* KLU and reltol 1e-3, as in the track deck, whose comparisons at tt this deck has not
* repeated; one run at tt took 1009 s of user CPU time (make record-track-range2, commit c95b9f8)
.option klu

.control
option reltol=1e-3
save v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.level4) v(xdut.level3) v(xdut.level2) v(xdut.level1) v(xdut.level0) i(vsupply) i(vprobe_ref)
tran 50p 12300n 0 0.5n

* Supply current while tracking
meas tran idd_average avg i(vsupply) from=2000n to=11000n
let idd_track_ma = -idd_average * 1e3
print idd_track_ma

* LSB of the probe DAC, for ortiva.prbs_figures
meas tran probe_code0 avg i(vprobe_ref) from=50n to=95n
meas tran probe_code63 avg i(vprobe_ref) from=150n to=195n
let dac_lsb_ua = abs(probe_code63 - probe_code0) / 63 * 1e6
print dac_lsb_ua
print dac_lsb_ua > dac_lsb.txt

set wr_singlescale
set wr_vecnames
wrdata prbs_tran.txt v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.level4) v(xdut.level3) v(xdut.level2) v(xdut.level1) v(xdut.level0)
.endc
.end
