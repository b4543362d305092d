* Ortiva input-referred noise at the limiter output

.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/limiter.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Photodiode
iphoto cathode vss dc 0 ac 1
cphoto cathode vss 2p
rphoto cathode pd 100

* Bias and threshold currents, 100 MOhm across each
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
ith_source vdd ith 7.9u
rth_shunt vdd ith 100meg

* Threshold on, DAC at code 32
vbusy busy 0 0
vrange range 0 0
.csparam level={vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* Receiver front end and limiter, comparator as its load
xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd vss frontend
xlimiter out ref_out limit_p limit_n data track_low track_low track_low track_low track_low track_low track_p track_n nbias vdd vss limiter
rtrack_low track_low vss 100
xcomparator limit_p limit_n vdd busy decision vdd vss strongarm
cdata data vss 50f
cdecision decision vss 5f

.control
* Newton from the last solution never converges in this deck, and every
* point falls back to gmin stepping: go there at once
option noopiter

* Run the first range, then the second: 4 pF photodiode, half R_F, 15.8 uA
* threshold. Values that outlive an analysis are kept in the const plot.
setplot const
let pass = 0
while pass lt 2
  setplot const
  let high = 16u
  if pass eq 1
    alter cphoto 4p
    alter ith_source dc = 15.8u
    alter vrange dc = level
    let high = 32u
  end

  * Balance the limiter with the photocurrent, by bisection to 5 nA
  setplot const
  let low = 0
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
  if crossed eq 0
    echo "noise: the limiter does not cross between 0 and the top current; no balance, no figure"
    let high = low
  end
  while high - low gt 5n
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
  let balance = (low + high) / 2
  print balance
  alter iphoto dc = balance
  op
  let offset_mv = (v(limit_p) - v(limit_n)) * 1e3
  print offset_mv

  * Integrate the input-referred noise to 180 MHz, only about a balance found
  setplot const
  if crossed
    noise v(limit_p, limit_n) iphoto dec 20 10k 180meg 1
    * The integrated plot is the current one after the analysis
    if pass eq 0
      let irn_na = inoise_total * 1e9
      print irn_na

      * Keep every device's share for ortiva.noise_parts
      print all > noise_parts.txt
    else
      let range2_irn_na = inoise_total * 1e9
      print range2_irn_na
    end
  end
  setplot const
  let pass = pass + 1
end
.endc
.end
