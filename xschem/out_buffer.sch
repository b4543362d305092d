v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=data}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MP1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vss}
T {MP1, MP2: single fingers, the split device hits a bad model bin at ff} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l5 lab=single}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=ML1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 840 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=vdd}
T {ML1, ML2: mirror load, equal slew up and down} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=ML2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l13 lab=single}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=MT W=40 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l20 lab=vss}
T {MT: 20 nbias units, 0.2 mA} 1380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l21 lab=middle}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=single}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vdd}
T {MI1P, MI1N: small first inverter, light load on single} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=middle}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=single}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=MI2P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 0 {name=l29 lab=data}
C {devices/lab_pin.sym} 540 320 0 0 {name=l30 lab=middle}
C {devices/lab_pin.sym} 580 290 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 580 320 0 0 {name=l32 lab=vdd}
T {MI2P, MI2N: drive 50 fF on data} 600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MI2N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l33 lab=data}
C {devices/lab_pin.sym} 800 320 0 0 {name=l34 lab=middle}
C {devices/lab_pin.sym} 840 350 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 840 320 0 0 {name=l36 lab=vss}
