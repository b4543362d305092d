Limiter gain, bandwidth and operating point
.include $ROOT/netlist/limiter.spice

Vdd vdd 0 {vdd}

* Bias from one nbias unit
Ibias vdd nbias 10u
Rbias vdd nbias 100meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIA output as 300 Ohm with 100 fF on each side, common mode 0.55 V
.param vcm=0.55
Vcm cm 0 {vcm}
Vdiff_p src_p cm dc 0 ac 0.5
Vdiff_n cm src_n dc 0 ac 0.5
Rsrc_p src_p inp 300
Rsrc_n src_n inn 300
Csrc_p inp 0 100f
Csrc_n inn 0 100f

xlimiter inp inn outp outn data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter
rtrack_low track_low 0 100

* Comparator input and its route as the load of stage 3
xcomparator outp outn vdd 0 decision vdd 0 strongarm
cwire_p outp 0 10f
cwire_n outn 0 10f
Cdata data 0 50f

.control
save inp inn src_p src_n outp outn data xlimiter.stage1_p xlimiter.stage1_n xlimiter.stage2_p xlimiter.stage2_n xlimiter.xinput.shiftp xlimiter.xinput.tail xlimiter.xstage2.tail xlimiter.xstage3.tail vdd vdd#branch

* Report the operating point
op
let shift = v(xlimiter.xinput.shiftp) - v(inp)
let source_headroom = v(vdd) - v(xlimiter.xinput.shiftp)
print shift source_headroom
print v(xlimiter.stage1_p) v(xlimiter.stage2_p) v(outp) v(outn) v(data)
print v(xlimiter.xinput.tail) v(xlimiter.xstage2.tail) v(xlimiter.xstage3.tail)
let i_input = @m.xlimiter.xinput.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xlimiter.xinput.xmcp.msky130_fd_pr__pfet_01v8[id] + @m.xlimiter.xinput.xmcn.msky130_fd_pr__pfet_01v8[id] + @m.xlimiter.xinput.xmd.msky130_fd_pr__pfet_01v8[id]
let i_stage2 = @m.xlimiter.xstage2.xmt.msky130_fd_pr__nfet_01v8[id]
let i_stage3 = @m.xlimiter.xstage3.xmt.msky130_fd_pr__nfet_01v8[id]
let i_buffer = @m.xlimiter.xbuffer.xmt.msky130_fd_pr__nfet_01v8[id]
let i_total = -i(vdd)
print i_input i_stage2 i_stage3 i_buffer i_total
print @m.xlimiter.xinput.xmcp.msky130_fd_pr__pfet_01v8[vdsat] @m.xlimiter.xinput.xmt.msky130_fd_pr__nfet_01v8[vdsat]

* Measure gain and bandwidth of each stage
ac dec 40 1meg 10g
let gain_input = (v(xlimiter.stage1_p) - v(xlimiter.stage1_n)) / (v(inp) - v(inn))
let gain_stage2 = (v(xlimiter.stage2_p) - v(xlimiter.stage2_n)) / (v(xlimiter.stage1_p) - v(xlimiter.stage1_n))
let gain_stage3 = (v(outp) - v(outn)) / (v(xlimiter.stage2_p) - v(xlimiter.stage2_n))
let gain_chain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac input_db find vdb(gain_input) at=1meg
meas ac stage2_db find vdb(gain_stage2) at=1meg
meas ac stage3_db find vdb(gain_stage3) at=1meg
meas ac chain_db find vdb(gain_chain) at=1meg
let input_3db = input_db - 3
let stage2_3db = stage2_db - 3
let stage3_3db = stage3_db - 3
let chain_3db = chain_db - 3
meas ac input_bw when vdb(gain_input)=input_3db fall=1
meas ac stage2_bw when vdb(gain_stage2)=stage2_3db fall=1
meas ac stage3_bw when vdb(gain_stage3)=stage3_3db fall=1
meas ac chain_bw when vdb(gain_chain)=chain_3db fall=1

* Input capacitance of one side, from the current through its source resistor
let input_current = (v(src_p) - v(inp)) / 300
let input_cap = imag(input_current / v(inp)) / (2 * pi * frequency) - 100f
meas ac input_cap_100meg find input_cap at=100meg

set chain_db = "$&chain_db"

* Check the 2.5 mV residual against the small-signal gain
op
let out_zero = v(outp) - v(outn)
set out_zero = "$&out_zero"
alter vdiff_p dc = 1.25m
alter vdiff_n dc = 1.25m
op
let out_residual = v(outp) - v(outn) - $out_zero
let residual_ratio = out_residual / (2.5m * 10^($chain_db / 20))
print out_residual residual_ratio
.endc
.end
