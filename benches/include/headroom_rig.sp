* Rig of the headroom bench: code 63, threshold on (busy low), calibration done
* Included by ortiva.headroom after the header, the cells and the netlist levels.
* The bench steps iphoto from dark to the limiter's balance point.

vsupply vdd 0 {vdd}

* Photodiode: 2 pF with 100 Ohm in series, its current drawn from the cathode
iphoto cathode 0 dc 0
cphoto cathode 0 2p
rphoto cathode pd 100

* Bias and threshold currents, 100 MOhm across each
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
ith_source vdd ith 7.9u
rth_shunt vdd ith 100meg

* Code 63, busy low, clock high and done high, through 100 Ohm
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
vrange range_drive 0 0
rrange range_drive range 100
vclk clk_drive 0 {vdd}
rclk clk_drive clk 100
vdone done_drive 0 {vdd}
rdone done_drive done 100

xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd 0 frontend
xlimiter out ref_out limit_p limit_n data track_low track_high track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter

* Tracking off as the logic leaves it: chop low, level 16, through 100 Ohm
rtrack_low track_low 0 100
vtrack_high track_high_drive 0 {vdd}
rtrack_high track_high_drive track_high 100
xcomparator limit_p limit_n clk busy decision vdd 0 strongarm
xdone done cal_done vdd 0 done_buffer

* Pin and wire loads
cdata data 0 50f
cdecision decision 0 5f
ccal_done cal_done 0 50f

* An operating point finds the NAND latch at its metastable point, with every
* latch device conducting. The bench reads each point at the end of a short
* transient, whose operating point holds the latch in the state that dark leaves.
.ic v(xcomparator.held)=0 v(xcomparator.heldb)={vdd}
