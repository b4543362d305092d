v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slicing threshold} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=ith}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=busy}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=ref_in}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=unit}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MD W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ith}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ith}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {MD, MM: 32 um2 of gate each for matching} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MM W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=steer}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=ith}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MHA W=0.5 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=steer}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=unit}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=half}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=vss}
T {MHA, MHB: two DAC units in series on its unit gate, half an LSB at every corner} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l13 lab=busy_bar}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=busy}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 0 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l17 lab=busy_bar}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l18 lab=busy}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=ref_in}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=busy_bar}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=steer}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {MSI: on while busy is low} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=busy}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=steer}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
T {MSV: dumps the current while busy is high} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 0 {name=MHB W=0.5 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l200 lab=half}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l201 lab=unit}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l203 lab=vss}
