v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=busy}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=decision}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MBP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 lab=busyb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=busy}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {MBP, MBN: busy inverter} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MBN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l5 lab=busyb}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=busy}
C {devices/lab_pin.sym} 580 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MNP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l9 lab=norstack}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 840 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 840 100 0 0 {name=l12 lab=vdd}
T {MNP1 to MNN2: evaluate = NOR(clk, busyb)} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=MNP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l13 lab=evaluate}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=busyb}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l15 lab=norstack}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=MNN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l17 lab=evaluate}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l21 lab=evaluate}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=busyb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MT W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=common}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=evaluate}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
T {MT: clocked tail} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=MI1 W=16 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 290 0 0 {name=l29 lab=nodex}
C {devices/lab_pin.sym} 540 320 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 580 350 0 0 {name=l31 lab=common}
C {devices/lab_pin.sym} 580 320 0 0 {name=l32 lab=vss}
T {MI1, MI2: input pair, 8 um2 each so that the offset stays well under 10 mV over mismatch} 600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MI2 W=16 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l33 lab=nodey}
C {devices/lab_pin.sym} 800 320 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 840 350 0 0 {name=l35 lab=common}
C {devices/lab_pin.sym} 840 320 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MN1 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l37 lab=outm}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l39 lab=nodex}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l40 lab=vss}
T {MN1, MN2, MQ1, MQ2: regenerative pair, at L = 0.3 to keep its share of the offset small} 1120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MN2 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l42 lab=outm}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l43 lab=nodey}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MQ1 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l45 lab=outm}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MQ2 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 280 540 0 0 {name=l50 lab=outm}
C {devices/lab_pin.sym} 320 510 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 540 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=l53 lab=outm}
C {devices/lab_pin.sym} 540 540 0 0 {name=l54 lab=evaluate}
C {devices/lab_pin.sym} 580 510 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 540 0 0 {name=l56 lab=vdd}
T {MR1 to MR4: precharge while evaluate is low} 600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 540 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 800 540 0 0 {name=l58 lab=evaluate}
C {devices/lab_pin.sym} 840 510 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 840 540 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 540 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l61 lab=nodex}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l62 lab=evaluate}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 540 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l65 lab=nodey}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l66 lab=evaluate}
C {devices/lab_pin.sym} 1360 510 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 540 0 0 {name=MAMP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l69 lab=bufferm}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l70 lab=outm}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l72 lab=vdd}
T {MAMP to MBPN: equal buffers, so outm and outp see the same load in either latch state} 1640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MAMN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l73 lab=bufferm}
C {devices/lab_pin.sym} 280 760 0 0 {name=l74 lab=outm}
C {devices/lab_pin.sym} 320 790 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 760 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 760 0 0 {name=MBMP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 790 0 0 {name=l77 lab=setn}
C {devices/lab_pin.sym} 540 760 0 0 {name=l78 lab=bufferm}
C {devices/lab_pin.sym} 580 730 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 580 760 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 760 0 0 {name=MBMN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 730 0 0 {name=l81 lab=setn}
C {devices/lab_pin.sym} 800 760 0 0 {name=l82 lab=bufferm}
C {devices/lab_pin.sym} 840 790 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 840 760 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 760 0 0 {name=MAPP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l85 lab=bufferp}
C {devices/lab_pin.sym} 1060 760 0 0 {name=l86 lab=outp}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 760 0 0 {name=MAPN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 730 0 0 {name=l89 lab=bufferp}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l90 lab=outp}
C {devices/lab_pin.sym} 1360 790 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MBPP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l93 lab=resetn}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l94 lab=bufferp}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=MBPN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 0 {name=l97 lab=resetn}
C {devices/lab_pin.sym} 280 980 0 0 {name=l98 lab=bufferp}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 980 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 980 0 0 {name=MS1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1010 0 0 {name=l101 lab=held}
C {devices/lab_pin.sym} 540 980 0 0 {name=l102 lab=setn}
C {devices/lab_pin.sym} 580 950 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 580 980 0 0 {name=l104 lab=vdd}
T {MS1P to MQ2N: NAND SR latch, held is high after inp wins} 600 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 980 0 0 {name=MS2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l105 lab=held}
C {devices/lab_pin.sym} 800 980 0 0 {name=l106 lab=heldb}
C {devices/lab_pin.sym} 840 950 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 840 980 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 980 0 0 {name=MS1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l109 lab=held}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l110 lab=setn}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l111 lab=stacks}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 980 0 0 {name=MS2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l113 lab=stacks}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l114 lab=heldb}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 980 0 0 {name=MR1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l117 lab=heldb}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l118 lab=resetn}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MR2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l121 lab=heldb}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l122 lab=held}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=MR1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 0 {name=l125 lab=heldb}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l126 lab=resetn}
C {devices/lab_pin.sym} 580 1230 0 0 {name=l127 lab=stackr}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=MR2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l129 lab=stackr}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l130 lab=held}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=MDP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l133 lab=decision}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l134 lab=heldb}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l136 lab=vdd}
T {MDP, MDN: output driver} 1120 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1200 0 0 {name=MDN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l137 lab=decision}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l138 lab=heldb}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l140 lab=vss}
