* Ortiva headroom: least margin above saturation at code 63 with the threshold on

* Worst case for the sinks on ref_in is code 63 with the threshold on (busy
* low). margin_mv is the least |V_DS| - |V_DSAT| over the devices listed in
* the control section.
.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/limiter.spice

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

.control
op
let margin = unitvec(28)
let margin[0] = abs(@m.xfront.xbias.xmpvs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfront.xbias.xmpvs.msky130_fd_pr__pfet_01v8[vdsat])   $ bias_vb_source
let margin[1] = abs(@m.xfront.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat])   $ bias_pbias_sink
let margin[2] = abs(@m.xfront.xbias.xmnv.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xbias.xmnv.msky130_fd_pr__nfet_01v8[vdsat])   $ bias_gate_sink
let margin[3] = abs(@m.xfront.xbias.xmbc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfront.xbias.xmbc.msky130_fd_pr__pfet_01v8[vdsat])   $ bias_copy_source
let margin[4] = abs(@m.xfront.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xfront.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ tia_m1
let margin[5] = abs(@m.xfront.xtia.xmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfront.xtia.xmb.msky130_fd_pr__pfet_01v8[vdsat])   $ tia_bleed
let margin[6] = abs(@m.xfront.xtia.xml.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xfront.xtia.xml.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ tia_ml
let margin[7] = abs(@m.xfront.xtia.xm1r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xfront.xtia.xm1r.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ replica_m1
let margin[8] = abs(@m.xfront.xtia.xmbr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfront.xtia.xmbr.msky130_fd_pr__pfet_01v8[vdsat])   $ replica_bleed
let margin[9] = abs(@m.xfront.xtia.xmlr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xfront.xtia.xmlr.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ replica_ml
let margin[10] = abs(@m.xfront.xthreshold.xmm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xthreshold.xmm.msky130_fd_pr__nfet_01v8[vdsat])   $ threshold_mirror
let margin[11] = abs(@m.xfront.xthreshold.xmh.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xthreshold.xmh.msky130_fd_pr__nfet_01v8[vdsat])   $ threshold_half_lsb
let margin[12] = abs(@m.xfront.xdac.xms.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfront.xdac.xms.msky130_fd_pr__pfet_01v8[vdsat])   $ dac_source
let margin[13] = abs(@m.xfront.xdac.xmk0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk0.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink0
let margin[14] = abs(@m.xfront.xdac.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk1.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink1
let margin[15] = abs(@m.xfront.xdac.xmk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk2.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink2
let margin[16] = abs(@m.xfront.xdac.xmk3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk3.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink3
let margin[17] = abs(@m.xfront.xdac.xmk4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk4.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink4
let margin[18] = abs(@m.xfront.xdac.xmk5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfront.xdac.xmk5.msky130_fd_pr__nfet_01v8[vdsat])   $ dac_sink5
let margin[19] = abs(@m.xlimiter.xinput.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlimiter.xinput.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])   $ la_follower_p
let margin[20] = abs(@m.xlimiter.xinput.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlimiter.xinput.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])   $ la_follower_n
let margin[21] = abs(@m.xlimiter.xinput.xmcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlimiter.xinput.xmcp.msky130_fd_pr__pfet_01v8[vdsat])   $ la_follower_source_p
let margin[22] = abs(@m.xlimiter.xinput.xmcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlimiter.xinput.xmcn.msky130_fd_pr__pfet_01v8[vdsat])   $ la_follower_source_n
let margin[23] = abs(@m.xlimiter.xinput.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlimiter.xinput.xms1.msky130_fd_pr__nfet_01v8[vdsat])   $ la_gate_sink1
let margin[24] = abs(@m.xlimiter.xinput.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlimiter.xinput.xms2.msky130_fd_pr__nfet_01v8[vdsat])   $ la_gate_sink2
let margin[25] = abs(@m.xlimiter.xinput.xmp1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlimiter.xinput.xmp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ la_pair_p
let margin[26] = abs(@m.xlimiter.xinput.xmp2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlimiter.xinput.xmp2.msky130_fd_pr__nfet_01v8_lvt[vdsat])   $ la_pair_n
let margin[27] = abs(@m.xlimiter.xinput.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlimiter.xinput.xmt.msky130_fd_pr__nfet_01v8[vdsat])   $ la_tail
let margin_mv = vecmin(margin) * 1e3
let worst_index = 0
let index = 0
while index < length(margin)
  if margin[index] <= vecmin(margin)
    let worst_index = index
  end
  let index = index + 1
end
print margin_mv worst_index
let source_vsd_mv = abs(@m.xfront.xbias.xmpvs.msky130_fd_pr__pfet_01v8[vds]) * 1e3
print source_vsd_mv
let vb_v = v(xfront.vb)
let out_v = v(out)
let ref_out_v = v(ref_out)
print vb_v out_v ref_out_v
.endc
.end
