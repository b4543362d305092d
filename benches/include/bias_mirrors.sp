* Bias and threshold currents from PMOS mirrors on the ramping supply

* Draw each reference from its diode only while that diode has 0.2 V or more,
* so that no current is forced into the receiver before the supply can carry it
bibias_reference ibias_diode 0 I = 20u * min(1, max(0, v(ibias_diode)) / 0.2)
bith_reference ith_diode 0 I = {ith_current} * min(1, max(0, v(ith_diode)) / 0.2)

* Mirror each into its pin, 4/1 units on either side
xibias_diode ibias_diode ibias_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xibias_mirror ibias_node ibias_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xith_diode ith_diode ith_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xith_mirror ith_node ith_diode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
