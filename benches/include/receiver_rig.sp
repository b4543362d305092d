* Whole-receiver rig of the PRBS benches

.include $ROOT/netlist/frontend.spice
.include $ROOT/netlist/limiter.spice
.include $ROOT/netlist/cal_fsm_cosim.spice
.include $ROOT/netlist/ortiva.spice

* Ground; each deck brings its own supply and bias sources
vground vss 0 0

* Photodiode: 0.8 A/W across 2 pF, 100 Ohm in series
gphoto cathode vss light 0 0.8
cphoto cathode vss 2p
rphoto cathode pd 100

* Bias and threshold currents, sensed at the pins
vbias_sense ibias_node ibias 0
vth_sense ith_node ith 0

* Clock through 50 Ohm, 1 ns edges, from the deck's clock_start on
vclock clock_source 0 PULSE(0 {vdd} {clock_start} 1n 1n 49n 100n)
rclock clock_source clk 50
rreset reset_source rst_n 50
rtrack track_source track 50
rrange range_source range 50

* Receiver
xdut pd ith ibias clk rst_n track range data cal_done vdd vss ortiva
cdata data vss 50f
cdone cal_done vss 50f
