v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit current source} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=unit}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=copy}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=stack1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {MN1 to MN4: two series pairs of the MREF unit, so the copy holds its ratio over drain voltage and temperature} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MN2 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=stack1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MN3 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=copy}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=stack2}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MN4 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=stack2}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPU W=22.5 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 lab=copy}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=copy}
C {devices/lab_pin.sym} 320 270 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 lab=vdd}
T {MPU, MPR: 9 and 10 fingers of 2.5/2, returning the stacks' 0.9 of ibias as 20 uA; low-Vt to bring VSG near the unit diode's VSD} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 300 0 0 {name=MPR W=25 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l21 lab=unit}
C {devices/lab_pin.sym} 640 300 0 0 {name=l22 lab=copy}
C {devices/lab_pin.sym} 680 270 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l24 lab=vdd}
