* Active inductor against the shunt-peaking rule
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
Rrange 0 range 100

xfrontend in ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd 0 frontend

* Limiter and comparator as the load
xlimiter out ref_out limit_p limit_n data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter
rtrack_low track_low 0 100
xcomparator limit_p limit_n vdd busy decision vdd 0 strongarm
cdata data 0 50f
cdecision decision 0 5f

.control
set num_threads=1
op

* ML's transconductance and gate capacitance
let gm_load_ms = @m.xfrontend.xtia.xml.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let cgs_load_ff = abs(@m.xfrontend.xtia.xml.msky130_fd_pr__nfet_01v8_lvt[cgs]) * 1e15

* Capacitance on out: the drain junctions of M1 and MB and the wire estimate,
* a lower bound that leaves out la_input's gate and the overlaps
let junction_m1_ff = @m.xfrontend.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd] * 1e15
let junction_mb_ff = @m.xfrontend.xtia.xmb.msky130_fd_pr__pfet_01v8[capbd] * 1e15
let ctot_min_ff = junction_m1_ff + junction_mb_ff + 10

* R_g from the rule R_g C_gs / g_m = 0.4 C_tot / g_m^2, at least
let rg_rule_kohm = 0.4 * ctot_min_ff / (gm_load_ms * cgs_load_ff)
print gm_load_ms cgs_load_ff junction_m1_ff junction_mb_ff ctot_min_ff rg_rule_kohm
.endc
.end
