v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset DAC} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=code5}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=code4}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=code3}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=code2}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=code1}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=code0}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=ref_in}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=unit}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS W=13.44 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=msd}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {MS: mirrors MSD, so code 32 nets to zero at every corner; L = 2 for matching} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MK0 W=0.5 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=sink0}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=unit}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=vss}
T {MK0: one unit of 0.5 uA at L=6} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l9 lab=code0_bar}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=code0}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=code0_bar}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=code0}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 0 0 0 {name=MSI0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l17 lab=ref_in}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l18 lab=code0}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l19 lab=sink0}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSV0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=code0_bar}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=sink0}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=MK1 W=1 L=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 0 {name=l25 lab=sink1}
C {devices/lab_pin.sym} 640 300 0 0 {name=l26 lab=unit}
C {devices/lab_pin.sym} 680 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l29 lab=code1_bar}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l30 lab=code1}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l33 lab=code1_bar}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l34 lab=code1}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 300 0 0 {name=MSI1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l37 lab=ref_in}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l38 lab=code1}
C {devices/lab_pin.sym} 1760 330 0 0 {name=l39 lab=sink1}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MSV1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l42 lab=code1_bar}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=sink1}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MK2 W=2 L=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l45 lab=sink2}
C {devices/lab_pin.sym} 640 600 0 0 {name=l46 lab=unit}
C {devices/lab_pin.sym} 680 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 680 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 600 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l49 lab=code2_bar}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l50 lab=code2}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 600 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l53 lab=code2_bar}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l54 lab=code2}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 600 0 0 {name=MSI2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l57 lab=ref_in}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l58 lab=code2}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l59 lab=sink2}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MSV2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l62 lab=code2_bar}
C {devices/lab_pin.sym} 320 930 0 0 {name=l63 lab=sink2}
C {devices/lab_pin.sym} 320 900 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 900 0 0 {name=MK3 W=4 L=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 870 0 0 {name=l65 lab=sink3}
C {devices/lab_pin.sym} 640 900 0 0 {name=l66 lab=unit}
C {devices/lab_pin.sym} 680 930 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 680 900 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MIP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l69 lab=code3_bar}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l70 lab=code3}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1040 900 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 900 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l73 lab=code3_bar}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l74 lab=code3}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 900 0 0 {name=MSI3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 870 0 0 {name=l77 lab=ref_in}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l78 lab=code3}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l79 lab=sink3}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSV3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l82 lab=code3_bar}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l83 lab=sink3}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1200 0 0 {name=MK4 W=8 L=6 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1170 0 0 {name=l85 lab=sink4}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l86 lab=unit}
C {devices/lab_pin.sym} 680 1230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1200 0 0 {name=MIP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l89 lab=code4_bar}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l90 lab=code4}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1200 0 0 {name=MIN4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l93 lab=code4_bar}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l94 lab=code4}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1200 0 0 {name=MSI4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1170 0 0 {name=l97 lab=ref_in}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l98 lab=code4}
C {devices/lab_pin.sym} 1760 1230 0 0 {name=l99 lab=sink4}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MSV4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l102 lab=code4_bar}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l103 lab=sink4}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1500 0 0 {name=MK5 W=16 L=6 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1470 0 0 {name=l105 lab=sink5}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l106 lab=unit}
C {devices/lab_pin.sym} 680 1530 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l108 lab=vss}
T {MK5: 32 units} 700 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1500 0 0 {name=MIP5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l109 lab=code5_bar}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l110 lab=code5}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1040 1500 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1500 0 0 {name=MIN5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l113 lab=code5_bar}
C {devices/lab_pin.sym} 1360 1500 0 0 {name=l114 lab=code5}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1400 1500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1500 0 0 {name=MSI5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1470 0 0 {name=l117 lab=ref_in}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l118 lab=code5}
C {devices/lab_pin.sym} 1760 1530 0 0 {name=l119 lab=sink5}
C {devices/lab_pin.sym} 1760 1500 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MSV5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l122 lab=code5_bar}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l123 lab=sink5}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MSD W=13.44 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l201 lab=msd}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l202 lab=msd}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l203 lab=vdd}
T {MSD: diode of the MS mirror, fed by MF. Four fingers like MS, so its VSG leaves MF 100 mV above saturation at ss_cold} 340 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2100 0 0 {name=MF W=16 L=6 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2070 0 0 {name=l204 lab=msd}
C {devices/lab_pin.sym} 640 2100 0 0 {name=l205 lab=unit}
C {devices/lab_pin.sym} 680 2130 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l207 lab=vss}
T {MF: 32 units, the current that MS returns} 700 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2100 0 0 {name=MR W=20 L=6 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l208 lab=unit}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l209 lab=unit}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1040 2100 0 0 {name=l211 lab=vss}
T {MR: reference diode of 40 units, fed 20 uA by unit_source} 1060 2140 0 0 0.2 0.2 {}
