v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA and quarter-scale replica} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=ref_in}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=ref_out}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=fb}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=ref_fb}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vb}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=pbias}
C {devices/iopin.sym} 0 300 0 0 {name=p11 lab=range}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=160 L=0.2 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {M1: 20 mS at 1.3 mA, L=0.2 for output resistance} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MB W=128 L=0.5 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=vdd}
T {MB: 64 pbias units of 2 um carry most of the M1 current} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=ML W=16 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=inductor_gate}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=out}
T {ML: isolated p-well, body at source, 85 uA. L=0.35 keeps DIBL from skewing it against its copy in bias} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 0 0 0 {name=RF W=1.41 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l15 lab=vss}
T {RF: 3.2 kOhm} 1420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 0 0 0 {name=RG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l16 lab=vb}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l17 lab=inductor_gate}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l18 lab=vss}
T {RG, CX: tuned for least peaking at ff_cold} 1780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CX W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l19 lab=inductor_gate}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l20 lab=out}
T {CX: added because RG alone would exceed 200 kOhm} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M1R W=40 L=0.2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 lab=ref_out}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=ref_in}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {M1R: quarter of M1} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MBR W=32 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l25 lab=ref_out}
C {devices/lab_pin.sym} 640 300 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 680 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l28 lab=vdd}
T {MBR: quarter of MB} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 300 0 0 {name=MLR W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l30 lab=replica_gate}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l31 lab=ref_out}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l32 lab=ref_out}
T {MLR: quarter of ML} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 300 0 0 {name=RFR W=1.41 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l33 lab=replica_top}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l34 lab=ref_fb}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l35 lab=vss}
T {RFR: equal to RF} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 300 0 0 {name=RGR1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l36 lab=vb}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l37 lab=replica_gate_1}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l38 lab=vss}
T {RGR: four RG in series for the quarter-size MLR} 1780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=RGR2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l39 lab=replica_gate_1}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l40 lab=replica_gate_2}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RGR3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l42 lab=replica_gate_2}
C {devices/lab_pin.sym} 300 630 0 0 {name=l43 lab=replica_gate_3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 600 0 0 {name=RGR4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 570 0 0 {name=l45 lab=replica_gate_3}
C {devices/lab_pin.sym} 660 630 0 0 {name=l46 lab=replica_gate}
C {devices/lab_pin.sym} 640 600 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=CXR W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l48 lab=replica_gate}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l49 lab=ref_out}
T {CXR: quarter of CX} 1060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 600 0 0 {name=CD1 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l50 lab=ref_in}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 600 0 0 {name=CD2 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l52 lab=ref_in}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 600 0 0 {name=CD3 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l54 lab=ref_in}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 600 0 0 {name=CD4 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l56 lab=ref_in}
C {devices/lab_pin.sym} 1980 630 0 0 {name=l57 lab=vss}
T {CD1 to CD4: 2 pF photodiode dummy as four equal MIM units, since the kit draws none over 30 um a side} 1420 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RF2 W=1.41 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 300 930 0 0 {name=l59 lab=main_switch}
C {devices/lab_pin.sym} 280 900 0 0 {name=l60 lab=vss}
T {RF2: equal to RF, across it in the second range} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 900 0 0 {name=MS W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 870 0 0 {name=l61 lab=main_switch}
C {devices/lab_pin.sym} 640 900 0 0 {name=l62 lab=range}
C {devices/lab_pin.sym} 680 930 0 0 {name=l63 lab=fb}
C {devices/lab_pin.sym} 680 900 0 0 {name=l64 lab=vss}
T {MS: at the gate end, 0.62 V; 48 Ohm at ss_cold and 68 Ohm at ss_hot, 2 % of RF} 700 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 900 0 0 {name=RSR W=5.73 L=0.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l65 lab=ref_out}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l66 lab=replica_top}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l67 lab=vss}
T {RSR: 3/gm1, 127 Ohm, outside the switch so that both ranges match} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 900 0 0 {name=RFR2 W=1.41 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l68 lab=replica_top}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l69 lab=replica_switch}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l70 lab=vss}
T {RFR2: equal to RF2} 1420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 900 0 0 {name=MSR W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 870 0 0 {name=l71 lab=replica_switch}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l72 lab=range}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l73 lab=ref_fb}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l74 lab=vss}
T {MSR: equal to MS} 1780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CF1 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l75 lab=ref_fb}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l76 lab=ref_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=CF2 W=15.75 L=15.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l77 lab=ref_fb}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l78 lab=ref_out}
T {CF1, CF2: 1 pF across the replica feedback to band-limit the reference's noise (pole near 50 MHz, 110 MHz with half R_F), bottom plates on ref_out} 700 1240 0 0 0.2 0.2 {}
