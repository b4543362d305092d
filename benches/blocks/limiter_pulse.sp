Limiter and buffer on the worst data eye
.include $ROOT/netlist/limiter.spice

Vdd vdd 0 {vdd}

* Bias from one nbias unit
Ibias vdd nbias 10u
Rbias vdd nbias 100meg
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Alternate bits of +-16 mV at 250 Mb/s with 200 ps edges, 300 Ohm and 100 fF per side
.param vcm=0.55
Vsrc_p src_p 0 pulse({vcm-8m} {vcm+8m} 0 200p 200p 3.8n 8n)
Vsrc_n src_n 0 pulse({vcm+8m} {vcm-8m} 0 200p 200p 3.8n 8n)
Rsrc_p src_p inp 300
Rsrc_n src_n inn 300
Csrc_p inp 0 100f
Csrc_n inn 0 100f

xlimiter inp inn outp outn data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd 0 limiter
rtrack_low track_low 0 100
xcomparator outp outn vdd 0 decision vdd 0 strongarm
cwire_p outp 0 10f
cwire_n outn 0 10f
Cdata data 0 50f

.control
save data outp outn vdd#branch
tran 10p 60n

* Duty-cycle error at data, in percent of a 4 ns bit
meas tran rise3 when v(data)=0.9 rise=3
meas tran fall3 when v(data)=0.9 fall=3
meas tran rise4 when v(data)=0.9 rise=4
let duty_error_pct = ((fall3 - rise3) - (rise4 - rise3) / 2) / 4n * 100
print duty_error_pct

* Swing and supply current
meas tran data_max max v(data) from=20n to=60n
meas tran data_min min v(data) from=20n to=60n
meas tran out_max max v(outp) from=20n to=60n
meas tran out_min min v(outp) from=20n to=60n
meas tran supply_ma avg i(vdd) from=20n to=60n
.endc
.end
