v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Front-end bias} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MREF W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {MREF: 2 units at 20 uA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 0 0 0 {name=RN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 660 30 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 640 0 0 0 {name=l7 lab=vss}
T {RN, CN: filter the nbias line} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=CN W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MNP W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l13 lab=vss}
T {MNP: 20 uA into the pbias diode} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l17 lab=vdd}
T {MPD: one 2 um pbias unit at 20 uA; half the density of 1 um lowers VSG so that MNP keeps 100 mV above saturation at ss_cold} 1780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNV W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l20 lab=source_gate}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l23 lab=vss}
T {MNV: 10 uA} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MPVD W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l24 lab=source_gate}
C {devices/lab_pin.sym} 640 300 0 0 {name=l25 lab=source_gate}
C {devices/lab_pin.sym} 680 270 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l27 lab=vdd}
T {MPVD, MPVS: low overdrive, vb reaches 1.45 V at ss_cold} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=MPVS W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l28 lab=vb}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l29 lab=source_gate}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l31 lab=vdd}
T {MPVS: 10 uA into the ML copy} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 300 0 0 {name=MLC W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l32 lab=vb}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l33 lab=vb}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l34 lab=copy}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l35 lab=copy}
T {MLC: ML at 1/8 width and current, same density} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 300 0 0 {name=M1C W=10 L=0.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l36 lab=copy}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l37 lab=copy}
C {devices/lab_pin.sym} 1760 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l39 lab=vss}
T {M1C: 1/16 of M1} 1780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MBC W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l40 lab=copy}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l43 lab=vdd}
T {MBC: 1/16 of MB} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CV W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l44 lab=vb}
C {devices/lab_pin.sym} 300 630 0 0 {name=l45 lab=vss}
