v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=data}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MP1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 lab=left}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vss}
T {MP1, MP2: lvt for a low VGS, so that MT keeps its headroom under the limiter's output level. Single fingers, as the split device hits a bad model bin at ff} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l5 lab=right}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MT W=40 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 70 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 840 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=vss}
T {MT: 20 nbias units, 0.2 mA} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 100 0 0 {name=ML1 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=left}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l15 lab=left}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vdd}
T {ML1, ML2: a diode on each side loads the pair alike and holds the tail up while the limiter clips. lvt at its least length, and 6 um to keep left and right fast, which leaves MP1 and MP2 280 mV or more above saturation at every corner} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 100 0 0 {name=ML2 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=right}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l19 lab=right}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MO1 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=left}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l23 lab=single}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vdd}
T {MO1: copy of ML1, pulls single up} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 320 0 0 {name=MO2 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=right}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=fold}
C {devices/lab_pin.sym} 320 320 0 0 {name=l28 lab=vdd}
T {MO2: copy of ML2 into MN1} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=MN1 W=5 L=0.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 290 0 0 {name=l29 lab=fold}
C {devices/lab_pin.sym} 540 320 0 0 {name=l30 lab=fold}
C {devices/lab_pin.sym} 580 350 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 580 320 0 0 {name=l32 lab=vss}
T {MN1, MN2: copy of MO2 that pulls single down. 5 um at L = 0.2 keeps fold fast and leaves MO2 180 mV above saturation at ss_hot while it carries the whole tail. Both output currents are 1:1 copies, so single trips within 12 nA of the limiter's balance, referred to the photodiode, at every corner} 600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MN2 W=5 L=0.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l33 lab=single}
C {devices/lab_pin.sym} 800 320 0 0 {name=l34 lab=fold}
C {devices/lab_pin.sym} 840 350 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 840 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 320 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l38 lab=single}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l39 lab=middle}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l40 lab=vdd}
T {MI1P, MI1N: small first inverter, light load on single} 1120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l41 lab=middle}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l42 lab=single}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MI2P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l46 lab=middle}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l47 lab=data}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l48 lab=vdd}
T {MI2P, MI2N: drive 50 fF on data} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MI2N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l49 lab=data}
C {devices/lab_pin.sym} 280 540 0 0 {name=l50 lab=middle}
C {devices/lab_pin.sym} 320 570 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 540 0 0 {name=l52 lab=vss}
