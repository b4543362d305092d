* Ortiva front end

.subckt frontend in ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd vss

* TIA and replica, feedback closed by net name
xtia in ref_in out ref_out in ref_in vb pbias range vdd vss tia_pair

* Bias, threshold and offset DAC
xbias ibias vb pbias nbias vdd vss bias
xthreshold ith busy ref_in unit vdd vss threshold
xunit nbias unit vdd vss unit_source
xdac code5 code4 code3 code2 code1 code0 ref_in unit vdd vss dac

* Estimated wire loads, to be removed once the blocks are drawn and extracted
cwire_in in vss 20f
cwire_ref_in ref_in vss 20f
cwire_unit unit vss 10f
cwire_out out vss 10f
cwire_ref_out ref_out vss 10f

.ends frontend
