* Ortiva offset trim search and residual at DC

.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/limiter.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Photodiode, dark during the search
iphoto cathode vss 0
cphoto cathode vss 2p
rphoto cathode pd 100

* Bias and threshold currents, 100 MOhm across each
ibias_source vdd ibias_node 20u
rbias_shunt vdd ibias_node 100meg
vbias_sense ibias_node ibias 0
ith_source vdd ith_node 7.9u
rth_shunt vdd ith_node 100meg
vth_sense ith_node ith 0

* Logic levels that the calibration logic would drive, through 100 Ohm
vbusy busy_drive 0 {vdd}
rbusy busy_drive busy 100
vrange range_drive 0 0
rrange range_drive range 100
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 100
vcode4 code4_drive 0 0
rcode4 code4_drive code4 100
vcode3 code3_drive 0 0
rcode3 code3_drive code3 100
vcode2 code2_drive 0 0
rcode2 code2_drive code2 100
vcode1 code1_drive 0 0
rcode1 code1_drive code1 100
vcode0 code0_drive 0 0
rcode0 code0_drive code0 100

* Receiver front end, limiter and comparator as its load
xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd vss frontend
xlimiter out ref_out limit_p limit_n data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd vss limiter
rtrack_low track_low vss 100
xcomparator limit_p limit_n vdd busy decision vdd vss strongarm
cdata data vss 50f
cdecision decision vss 5f

.csparam level={vdd}

* Read the corner's temperature, for the drift pass
btemperature temperature vss V = temper

.control
* Newton from the last solution never converges in this deck, and every
* point falls back to gmin stepping: go there at once
option noopiter

* Values that outlive an analysis are kept in the const plot: after each
* analysis the deck notes its plot name and copies what it needs from it.
setplot const
let code = 0
let bit = 5

* Find the untrimmed trip point at code 32 with the threshold on, by
* bisection: every DC point here costs a gmin-stepped solve of about a
* second, and halving 16 uA down to 0.02 uA takes ten of them
alter vbusy dc = 0
setplot const
let low = 0
let high = 16u
alter iphoto dc = low
op
let side = v(limit_p) gt v(limit_n)
set last = $curplot
setplot const
let low_side = {$last}.side
alter iphoto dc = high
op
let side = v(limit_p) gt v(limit_n)
set last = $curplot
setplot const
let crossed = {$last}.side ne low_side
while high - low gt 0.02u
  setplot const
  let middle = (low + high) / 2
  alter iphoto dc = middle
  op
  let side = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let this_side = {$last}.side
  if this_side eq low_side
    let low = middle
  else
    let high = middle
  end
end
setplot const
let trip_untrimmed = (low + high) / 2
op
let ith_now = i(vth_sense)
let temperature_now = v(temperature)
set last = $curplot
setplot const
let ith_current = {$last}.ith_now
let corner_temperature = {$last}.temperature_now
let untrimmed_crossed = crossed
let untrimmed_ua = (trip_untrimmed - ith_current) * 1e6
if untrimmed_crossed
  print untrimmed_ua
end

* Search the code from the MSB with the photodiode dark and the threshold away
alter iphoto dc = 0
alter vbusy dc = level
while bit >= 0
  setplot const
  let trial = code + 2^bit
  alter vcode5 dc = level * (floor(trial/32) - 2*floor(trial/64))
  alter vcode4 dc = level * (floor(trial/16) - 2*floor(trial/32))
  alter vcode3 dc = level * (floor(trial/8) - 2*floor(trial/16))
  alter vcode2 dc = level * (floor(trial/4) - 2*floor(trial/8))
  alter vcode1 dc = level * (floor(trial/2) - 2*floor(trial/4))
  alter vcode0 dc = level * (trial - 2*floor(trial/2))
  op
  let keep = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let code = code + {$last}.keep * 2^bit
  let bit = bit - 1
end

* Set the found code
setplot const
alter vcode5 dc = level * (floor(code/32) - 2*floor(code/64))
alter vcode4 dc = level * (floor(code/16) - 2*floor(code/32))
alter vcode3 dc = level * (floor(code/8) - 2*floor(code/16))
alter vcode2 dc = level * (floor(code/4) - 2*floor(code/8))
alter vcode1 dc = level * (floor(code/2) - 2*floor(code/4))
alter vcode0 dc = level * (code - 2*floor(code/2))
print code

* Find the code at which background tracking would settle: with the
* threshold on and the photocurrent midway between the dark and 15.8 uA
* levels, the code at which the first la_stage's outputs balance, read off
* its outputs at three codes about the found one
alter vbusy dc = 0
alter iphoto dc = 7.9u
setplot const
let probe = 0
let first_probe = code - 1
if code eq 0
  let first_probe = 0
end
if code eq 63
  let first_probe = 61
end
let stage_diff = vector(3)
while probe lt 3
  setplot const
  let probe_code = first_probe + probe
alter vcode5 dc = level * (floor(probe_code/32) - 2*floor(probe_code/64))
alter vcode4 dc = level * (floor(probe_code/16) - 2*floor(probe_code/32))
alter vcode3 dc = level * (floor(probe_code/8) - 2*floor(probe_code/16))
alter vcode2 dc = level * (floor(probe_code/4) - 2*floor(probe_code/8))
alter vcode1 dc = level * (floor(probe_code/2) - 2*floor(probe_code/4))
alter vcode0 dc = level * (probe_code - 2*floor(probe_code/2))
  op
  let diff_now = v(xlimiter.stage2_p) - v(xlimiter.stage2_n)
  set last = $curplot
  setplot const
  let stage_diff[probe] = {$last}.diff_now
  let probe = probe + 1
end
setplot const
let diff_slope = (stage_diff[2] - stage_diff[0]) / 2
let track_code = first_probe + 1 - stage_diff[1] / diff_slope
let track_code_offset = abs(track_code - code)
print track_code track_code_offset
alter vcode5 dc = level * (floor(code/32) - 2*floor(code/64))
alter vcode4 dc = level * (floor(code/16) - 2*floor(code/32))
alter vcode3 dc = level * (floor(code/8) - 2*floor(code/16))
alter vcode2 dc = level * (floor(code/4) - 2*floor(code/8))
alter vcode1 dc = level * (floor(code/2) - 2*floor(code/4))
alter vcode0 dc = level * (code - 2*floor(code/2))

* Find the trip point at the found code within 4 uA of the 7.9 uA threshold,
* first at the corner's temperature, then with the code held at the far end
* of the range: 85 C from a cold corner, -40 C from the others (a trim that
* leaves more finds no crossing, and its residual is not printed)
alter vbusy dc = 0
setplot const
let pass = 0
while pass lt 2
  setplot const
  if pass eq 1
    if corner_temperature lt 0
      option temp=85
      echo "cal: the trip point again at 85 C"
    else
      option temp=-40
      echo "cal: the trip point again at -40 C"
    end
  end
  setplot const
  let low = 3.9u
  let high = 11.9u
  alter iphoto dc = low
  op
  let side = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let low_side = {$last}.side
  alter iphoto dc = high
  op
  let side = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let crossed = {$last}.side ne low_side
  while high - low gt 0.02u
    setplot const
    let middle = (low + high) / 2
    alter iphoto dc = middle
    op
    let side = v(limit_p) gt v(limit_n)
    set last = $curplot
    setplot const
    let this_side = {$last}.side
    if this_side eq low_side
      let low = middle
    else
      let high = middle
    end
  end
  setplot const
  let trip_trimmed = (low + high) / 2
  alter iphoto dc = trip_trimmed
  op
  let ith_now = i(vth_sense)
  set last = $curplot
  setplot const
  let ith_here = {$last}.ith_now
  let residual_here = abs(trip_trimmed - ith_here) * 1e6
  if crossed
    if pass eq 0
      let residual_ua = residual_here
      print residual_ua
    else
      let residual_drift_ua = residual_here
      print residual_drift_ua
    end
  end
  let pass = pass + 1
end
* Second range: search and trip again in the same run, at the corner's
* temperature, with half R_F and the 15.8 uA threshold
setplot const
option temp=$&corner_temperature
alter ith_source dc = 15.8u
alter vrange dc = level
alter iphoto dc = 0
alter vbusy dc = level
let code = 0
let bit = 5
while bit >= 0
  setplot const
  let trial = code + 2^bit
  alter vcode5 dc = level * (floor(trial/32) - 2*floor(trial/64))
  alter vcode4 dc = level * (floor(trial/16) - 2*floor(trial/32))
  alter vcode3 dc = level * (floor(trial/8) - 2*floor(trial/16))
  alter vcode2 dc = level * (floor(trial/4) - 2*floor(trial/8))
  alter vcode1 dc = level * (floor(trial/2) - 2*floor(trial/4))
  alter vcode0 dc = level * (trial - 2*floor(trial/2))
  op
  let keep = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let code = code + {$last}.keep * 2^bit
  let bit = bit - 1
end
setplot const
alter vcode5 dc = level * (floor(code/32) - 2*floor(code/64))
alter vcode4 dc = level * (floor(code/16) - 2*floor(code/32))
alter vcode3 dc = level * (floor(code/8) - 2*floor(code/16))
alter vcode2 dc = level * (floor(code/4) - 2*floor(code/8))
alter vcode1 dc = level * (floor(code/2) - 2*floor(code/4))
alter vcode0 dc = level * (code - 2*floor(code/2))
let range2_code = code
print range2_code

* Trip point at the found code within 4 uA of the 15.8 uA threshold
alter vbusy dc = 0
setplot const
let low = 11.8u
let high = 19.8u
alter iphoto dc = low
op
let side = v(limit_p) gt v(limit_n)
set last = $curplot
setplot const
let low_side = {$last}.side
alter iphoto dc = high
op
let side = v(limit_p) gt v(limit_n)
set last = $curplot
setplot const
let crossed = {$last}.side ne low_side
while high - low gt 0.02u
  setplot const
  let middle = (low + high) / 2
  alter iphoto dc = middle
  op
  let side = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let this_side = {$last}.side
  if this_side eq low_side
    let low = middle
  else
    let high = middle
  end
end
setplot const
let trip_range2 = (low + high) / 2
alter iphoto dc = trip_range2
op
let ith_now = i(vth_sense)
set last = $curplot
setplot const
let ith_range2 = {$last}.ith_now
if crossed
  let range2_residual_ua = abs(trip_range2 - ith_range2) * 1e6
  print range2_residual_ua
end
.endc
.end
