v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MP1 W=12 L=0.18 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vss}
T {MP1, MP2: 2.3 mS at 0.15 mA, short for a small load on the previous stage} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=MP2 W=12 L=0.18 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MT W=60 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 70 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 840 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=vss}
T {MT: 30 nbias units, 0.3 mA} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 100 0 0 {name=RP W=1.41 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l15 lab=vss}
T {RP, RN: 2.8 kOhm for a gain of 5} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 100 0 0 {name=RN W=1.41 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=vss}
