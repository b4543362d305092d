* Offset DAC step over the 64 codes
.include $ROOT/build/xschem/bias.spice

Vdd vdd 0 {vdd}

* Bias current, 100 MOhm across
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* Hold ref_in near the replica input; Vsense reads the current into ref_in
Vref ref_hold 0 0.5
Vsense ref_hold ref_in 0

* Decode the swept code into bits driven from vdd or 0 through 100 Ohm
Vcode code 0 0
Bcode5 code5_drive 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bcode4 code4_drive 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bcode3 code3_drive 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bcode2 code2_drive 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcode1 code1_drive 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcode0 code0_drive 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Rcode5 code5_drive code5 100
Rcode4 code4_drive code4 100
Rcode3 code3_drive code3 100
Rcode2 code2_drive code2 100
Rcode1 code1_drive code1 100
Rcode0 code0_drive code0 100

xdut code5 code4 code3 code2 code1 code0 ref_in unit pbias vdd 0 dac

.control
set num_threads=1
save i(vsense)
echo "dac_codes: sweeping codes 0 to 63"
dc vcode 0 63 1

* Take the steps between adjacent codes in uA
let current_ua = i(vsense) * 1e6
let step_ua = current_ua[1,63] - current_ua[0,62]
let step_mean = mean(step_ua)
let step_min_ua = vecmin(step_ua)
let step_max_ua = vecmax(step_ua)
let dnl_lsb = vecmax(abs(step_ua / step_mean - 1))
let current_first = current_ua[0]
let current_last = current_ua[63]
let current_zero = current_ua[32]
echo "dac_codes: $&current_first uA at code 0, $&current_zero uA at code 32, $&current_last uA at code 63"
echo "step_min_ua = $&step_min_ua"
echo "step_max_ua = $&step_max_ua"
echo "dnl_lsb = $&dnl_lsb"
.endc

.end
