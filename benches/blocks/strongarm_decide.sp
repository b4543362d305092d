Comparator decision on 1 mV and hold with busy low
Vdd vdd 0 {vdd}

* Tighten the tolerances, because at the defaults a 1 mV decision follows numerical noise
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

* Stage 3 outputs as 2.8 kOhm per side, common mode from the limiter
.param vcm=1.39
Vsrc_p src_p 0 pwl(0 {vcm+0.5m} 300n {vcm+0.5m} 301n {vcm-0.5m} 700n {vcm-0.5m} 701n {vcm+0.5m})
Vsrc_n src_n 0 pwl(0 {vcm-0.5m} 300n {vcm-0.5m} 301n {vcm+0.5m} 700n {vcm+0.5m} 701n {vcm-0.5m})
Rsrc_p src_p inp 2.8k
Rsrc_n src_n inn 2.8k
Cload_p inp 0 20f
Cload_n inn 0 20f

* Clock at 10 MHz and busy through 50 Ohm, busy falls at 600 ns
Vclock clock_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclock clock_src clk 50
Vbusy busy_src 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Rbusy busy_src busy 50

xcomparator inp inn clk busy decision vdd 0 strongarm
Cdecision decision 0 10f

.control
save clk busy decision inp inn
tran 20p 1u

* Resolve +1 mV in the first low phase
meas tran clock_fall1 when v(clk)=0.9 fall=1
meas tran decide_high when v(decision)=0.9 rise=1
let resolve_positive = decide_high - clock_fall1

* Resolve -1 mV after the swap at 300 ns
meas tran clock_fall4 when v(clk)=0.9 fall=4
meas tran decide_low when v(decision)=0.9 fall=1
let resolve_negative = decide_low - clock_fall4
print resolve_positive resolve_negative

* Hold through the rising edges, and with busy low after the swap at 700 ns
meas tran decision_at_rise3 find v(decision) at=200n
meas tran decision_at_rise6 find v(decision) at=500n
meas tran decision_held find v(decision) at=990n
.endc
.end
