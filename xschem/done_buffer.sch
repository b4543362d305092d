v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration done buffer} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=done}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=cal_done}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=done_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=done}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {MN1, MP1: first inverter, a light load on the logic output} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l5 lab=done_b}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=done}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MN2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=cal_done}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=done_b}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=vss}
T {MN2, MP2: four times the first, to drive the 50 fF pin load} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MP2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l13 lab=cal_done}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=done_b}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=vdd}
