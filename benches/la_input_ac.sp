la_input gain and bandwidth into the next limiter stage
.include $ROOT/build/xschem/la_stage.spice
.include $ROOT/build/xschem/bias.spice

Vdd vdd 0 {vdd}

* Bias cell from 20 uA
Iibias vdd ibias 20u
Ribias vdd ibias 100meg
xbias ibias vb pbias nbias vdd 0 bias

* Input common mode from one 2.5 um finger of the TIA's M1 at its current per finger
* M1 holds its drain at its gate, so this diode sits where the TIA output does at every corner.
Icm vdd cm 20.5u
xcm cm cm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Differential drive around the common mode
Vdrive_p inp cm dc 0 ac 0.5
Vdrive_n cm inn dc 0 ac 0.5

xdut inp inn outp outn nbias vdd 0 la_input

* Second limiter stage as the load, wires as in the limiter
xload outp outn load_p load_n nbias vdd 0 la_stage
cwire_p outp 0 7f
cwire_n outn 0 7f
cwire_load_p load_p 0 7f
cwire_load_n load_n 0 7f

.control
set num_threads=1
save inp inn cm outp outn nbias xdut.shiftp xdut.shiftn xdut.tail

* Report the operating point
op
let shift = v(xdut.shiftp) - v(inp)
let output_offset = v(outp) - v(outn)
print v(cm) shift v(xdut.tail) v(outp) output_offset

* Measure the differential gain and its -3 dB point
ac dec 40 100k 10g
let gain_response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_magnitude = abs(gain_response)
meas ac gain find gain_magnitude at=1meg
meas ac gain_db find vdb(gain_response) at=1meg
let corner_db = gain_db - 3
meas ac bandwidth when vdb(gain_response)=corner_db fall=1
let bw_mhz = bandwidth / 1e6
print bw_mhz
.endc

.end
