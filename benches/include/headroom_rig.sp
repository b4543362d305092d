* Rig of the headroom bench: dark, code 63, threshold on (busy low)
* Included by ortiva.headroom after the header, the cells and the netlist levels.

vsupply vdd 0 {vdd}

* Photodiode, dark: 2 pF with 100 Ohm in series
cphoto cathode 0 2p
rphoto cathode pd 100

* Bias and threshold currents, 100 MOhm across each
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
ith_source vdd ith 7.9u
rth_shunt vdd ith 100meg

* Code 63, busy low, through 100 Ohm
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 100
vcode4 code4_drive 0 {vdd}
rcode4 code4_drive code4 100
vcode3 code3_drive 0 {vdd}
rcode3 code3_drive code3 100
vcode2 code2_drive 0 {vdd}
rcode2 code2_drive code2 100
vcode1 code1_drive 0 {vdd}
rcode1 code1_drive code1 100
vcode0 code0_drive 0 {vdd}
rcode0 code0_drive code0 100
vbusy busy_drive 0 0
rbusy busy_drive busy 100

xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 out ref_out nbias vdd 0 frontend
xlimiter out ref_out limit_p limit_n data nbias vdd 0 limiter
