* Small cells in the form that extraction writes: devices renumbered,
* a device split per finger with drain and source swapped in one finger,
* dummies with drain, gate and source on one net, and continuation lines.
.subckt tia_pair in ref_in out ref_out fb ref_fb vb pbias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=0.2
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.6 as=0.7
+ ps=5.6 w=2.5 l=0.2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.2
X3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X4 fb out vss sky130_fd_pr__res_high_po_1p41 l=12.7
.ends
.subckt la_input inp inn outp outn nbias vdd vss
X0 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
.subckt la_stage inp inn outp outn nbias vdd vss
XMP1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=12 nf=6
.ends
.subckt done_buffer done cal_done vdd vss
X0 done_b done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt strongarm inp inn clk busy decision vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
