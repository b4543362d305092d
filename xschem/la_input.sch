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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MFP W=120 L=0.45 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=shiftp}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=shiftp}
T {MFP, MFN: 54 um2 of gate for matching, 0.45 V shift at 0.1 mA} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 100 0 0 {name=MFN W=120 L=0.45 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 130 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 70 0 0 {name=l7 lab=shiftn}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=shiftn}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MCP W=160 L=1 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l9 lab=shiftp}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 840 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=vdd}
T {MCP, MCN: 5 x MD, 0.1 mA each at low overdrive for headroom at ss_cold} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=MCN W=160 L=1 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l13 lab=shiftn}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 100 0 0 {name=MD W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l17 lab=pgate}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l20 lab=vdd}
T {MD: local low-overdrive diode at 20 uA} 1380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MS1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vss}
T {MS1, MS2: two nbias units, kept as single fingers} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MS2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=pgate}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 320 0 0 {name=MP1 W=16 L=0.25 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 290 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 540 320 0 0 {name=l30 lab=shiftp}
C {devices/lab_pin.sym} 580 350 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 580 320 0 0 {name=l32 lab=vss}
T {MP1, MP2: 2.1 mS at 0.15 mA, low VGS for tail headroom} 600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 320 0 0 {name=MP2 W=16 L=0.25 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 800 320 0 0 {name=l34 lab=shiftn}
C {devices/lab_pin.sym} 840 350 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 840 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MT W=120 L=0.5 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l38 lab=tail_gate}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l40 lab=vss}
T {MT: 30 x MTD at 0.3 mA; a quarter of the nbias current density keeps 100 mV above saturation at ff, 85 C, 1.71 V} 1120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 320 0 0 {name=RP W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l43 lab=vss}
T {RP, RN: 2.1 kOhm, gain 3.6 with la_stage as load} 1380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 320 0 0 {name=RN W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 0 {name=MPT W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l47 lab=tail_gate}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 1880 70 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l50 lab=vdd}
T {MPT: half of MD, 10 uA into MTD} 1900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 320 0 0 {name=MTD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l51 lab=tail_gate}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l52 lab=tail_gate}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l54 lab=vss}
T {MTD: tail diode, one 4 um finger of MT at 10 uA} 1900 360 0 0 0.2 0.2 {}
