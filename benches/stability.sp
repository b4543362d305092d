Ortiva TIA and replica loop gain
* The loops are broken at the R_F returns, so the leaf cells are placed here
* directly instead of through the front-end subcircuit, which ties them shut.

.include $ROOT/netlist/limiter.spice

Vdd vdd 0 {vdd}

* Photodiode, 2 pF with 100 Ohm series resistance
Ipd pd 0 dc 0
Cpd pd 0 2p
Rpd pd in 100

* Bias and threshold currents
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
Iith vdd ith 7.9u
Rith vdd ith 100meg

* DAC at code 32, threshold on
Vhigh logic_high 0 {vdd}
Rcode5 logic_high code5 100
Rcode4 0 code4 100
Rcode3 0 code3 100
Rcode2 0 code2 100
Rcode1 0 code1 100
Rcode0 0 code0 100
Rbusy 0 busy 100
Vrange range_drive 0 0
Rrange range_drive range 100

xtia in ref_in out ref_out fb ref_fb vb pbias range vdd 0 tia_pair
xbias ibias vb pbias nbias vdd 0 bias
xthreshold ith busy ref_in unit vdd 0 threshold
xunit nbias unit vdd 0 unit_source
xdac code5 code4 code3 code2 code1 code0 ref_in unit vdd 0 dac

* Estimated wire loads, as in the front end
cwire_in in 0 20f
cwire_ref_in ref_in 0 20f
cwire_unit unit 0 10f
cwire_out out 0 10f
cwire_ref_out ref_out 0 10f

* Limiter and comparator as the load
xlimiter out ref_out limit_p limit_n data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter
rtrack_low track_low 0 100
xcomparator limit_p limit_n vdd busy decision vdd 0 strongarm
cdata data 0 50f
cdecision decision 0 5f

* Loop probes at the R_F returns
Vprobe in fb dc 0 ac 0
Iinject 0 in dc 0 ac 0
Vprobe_ref ref_in ref_fb dc 0 ac 0
Iinject_ref 0 ref_in dc 0 ac 0

.csparam level={vdd}

.control
save in fb ref_in ref_fb vprobe#branch vprobe_ref#branch

* Inject voltage, then current, into the main loop
alter @vprobe[acmag] = 1
ac dec 40 100k 20g
let tv = -v(fb) / v(in)
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100k 20g
let ti = i(vprobe) / (1 - i(vprobe))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac low_gain_db find gain_db at=1meg
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg when gain_db=0 fall=1
set low_gain_value = $&low_gain_db
set pm_value = $&phase_at_unity
alter @iinject[acmag] = 0

* Same for the replica loop
alter @vprobe_ref[acmag] = 1
ac dec 40 100k 20g
let tv = -v(ref_fb) / v(ref_in)
alter @vprobe_ref[acmag] = 0
alter @iinject_ref[acmag] = 1
ac dec 40 100k 20g
let ti = i(vprobe_ref) / (1 - i(vprobe_ref))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac low_gain_replica_db find gain_db at=1meg
meas ac unity_replica_hz when gain_db=0 fall=1
meas ac phase_replica_at_unity find phase_deg when gain_db=0 fall=1

let pm_deg = 180 + $pm_value
let pm_replica_deg = 180 + phase_replica_at_unity
let loop_gain_db = $low_gain_value
let loop_gain_replica_db = low_gain_replica_db
print pm_deg pm_replica_deg loop_gain_db loop_gain_replica_db

* Second range: 4 pF photodiode, half R_F, 15.8 uA threshold
alter cpd 4p
alter iith dc = 15.8u
alter vrange dc = level
alter @iinject_ref[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 40 100k 20g
let tv = -v(fb) / v(in)
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100k 20g
let ti = i(vprobe) / (1 - i(vprobe))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac low_gain_range2_db find gain_db at=1meg
meas ac unity_range2_hz when gain_db=0 fall=1
meas ac phase_range2_at_unity find phase_deg when gain_db=0 fall=1
set low_gain_range2_value = $&low_gain_range2_db
set pm_range2_value = $&phase_range2_at_unity
alter @iinject[acmag] = 0

alter @vprobe_ref[acmag] = 1
ac dec 40 100k 20g
let tv = -v(ref_fb) / v(ref_in)
alter @vprobe_ref[acmag] = 0
alter @iinject_ref[acmag] = 1
ac dec 40 100k 20g
let ti = i(vprobe_ref) / (1 - i(vprobe_ref))
let t = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac low_gain_replica_range2_db find gain_db at=1meg
meas ac unity_replica_range2_hz when gain_db=0 fall=1
meas ac phase_replica_range2_at_unity find phase_deg when gain_db=0 fall=1

let range2_pm_deg = 180 + $pm_range2_value
let range2_pm_replica_deg = 180 + phase_replica_range2_at_unity
let range2_loop_gain_db = $low_gain_range2_value
let range2_loop_gain_replica_db = low_gain_replica_range2_db
print range2_pm_deg range2_pm_replica_deg range2_loop_gain_db range2_loop_gain_replica_db
.endc

.end
