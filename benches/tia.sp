* Ortiva TIA transimpedance and bandwidth
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/limiter.spice

Vdd vdd 0 {vdd}

* Photodiode, 2 pF with 100 Ohm series resistance
Ipd pd 0 dc 0 ac 1
Cpd pd 0 2p
Rpd pd in 100

* Bias and threshold currents
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
Iith vdd ith 7.9u
Rith vdd ith 100meg

* Replica input drive for the ratio run
Iref xfrontend.ref_in 0 dc 0 ac 0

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

xfrontend in ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd 0 frontend

* Limiter and comparator as the load
xlimiter out ref_out limit_p limit_n data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter
rtrack_low track_low 0 100
xcomparator limit_p limit_n vdd busy decision vdd 0 strongarm
cdata data 0 50f
cdecision decision 0 5f

.csparam level={vdd}

.control
save out ref_out
ac dec 50 100k 10g

* Write the complex response for ortiva.bandwidth
let zt = v(out) - v(ref_out)
set wr_singlescale
set wr_vecnames
wrdata tia_ac.txt zt
let zt_magnitude = abs(zt)
meas ac z_main find zt_magnitude at=1meg
set z_main_value = $&z_main

* Replica transimpedance from a current drawn at ref_in
alter @ipd[acmag] = 0
alter @iref[acmag] = 1
ac dec 5 100k 10meg
let zr_mag = abs(v(ref_out) - v(out))
meas ac zr_low find zr_mag at=1meg
let replica_zt_ratio = zr_low / $z_main_value
print replica_zt_ratio

* Second range: 4 pF photodiode, half R_F, 15.8 uA threshold
alter @iref[acmag] = 0
alter @ipd[acmag] = 1
alter cpd 4p
alter iith dc = 15.8u
alter vrange dc = level
ac dec 50 100k 10g
let zt = v(out) - v(ref_out)
wrdata tia_ac_range2.txt zt
let zt_magnitude = abs(zt)
meas ac z_main_range2 find zt_magnitude at=1meg
set z_main_range2_value = $&z_main_range2
alter @ipd[acmag] = 0
alter @iref[acmag] = 1
ac dec 5 100k 10meg
let zr_mag = abs(v(ref_out) - v(out))
meas ac zr_low_range2 find zr_mag at=1meg
let range2_replica_zt_ratio = zr_low_range2 / $z_main_range2_value
print range2_replica_zt_ratio
.endc

.end
