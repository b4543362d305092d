* Drawn tia_pair transimpedance with the photodiode and the bias cell
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/la_input.spice

Vdd vdd 0 {vdd}

* Bias current, 100 MOhm across
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* Photodiode, 2 pF with 100 Ohm series resistance
Ipd pd 0 dc 0 ac 1
Cpd pd 0 2p
Rpd pd in 100

* Range pin low
Rrange 0 range 100

* Loops closed here as at the level above; ref_in rests on its own feedback
xdut in ref_in out ref_out in ref_in vb pbias range vdd 0 tia_pair

* la_input as the load, with the wire estimates of the level above
xload out ref_out load_p load_n nbias vdd 0 la_input
cwire_out out 0 10f
cwire_ref_out ref_out 0 10f

.control
set num_threads=1
save out ref_out
ac dec 20 1meg 10g
let zt_magnitude = abs(v(out) - v(ref_out))
meas ac zt_ohm find zt_magnitude at=1meg
let zt_dbohm = 20 * log10(zt_ohm)
echo "zt_dbohm = $&zt_dbohm"
.endc

.end
