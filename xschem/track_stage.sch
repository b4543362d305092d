v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=chop}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=level4}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=level3}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=level2}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=level1}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=level0}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 lab=chopb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {MCP, MCN: chop inverter for the switches' other gates} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MCN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l5 lab=chopb}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=chop}
C {devices/lab_pin.sym} 580 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MSP_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l9 lab=gatep}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=chop}
C {devices/lab_pin.sym} 320 370 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 320 400 0 0 {name=l12 lab=vdd}
T {MSP, MSN: straight while chop is low. The PMOS carries the signal at the 1.3 to 1.5 V common mode} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MSP_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l13 lab=gatep}
C {devices/lab_pin.sym} 540 400 0 0 {name=l14 lab=chopb}
C {devices/lab_pin.sym} 580 430 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MSN_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 430 0 0 {name=l17 lab=gaten}
C {devices/lab_pin.sym} 800 400 0 0 {name=l18 lab=chop}
C {devices/lab_pin.sym} 840 370 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 840 400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MSN_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l21 lab=gaten}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l22 lab=chopb}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 400 0 0 {name=MXP_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l25 lab=gaten}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l26 lab=chopb}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l28 lab=vdd}
T {MXP, MXN: crossed while chop is high, sized as MSP and MSN so that both inputs see the same load} 1380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MXP_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l29 lab=gaten}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l30 lab=chop}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 400 0 0 {name=MXN_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l33 lab=gatep}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l34 lab=chopb}
C {devices/lab_pin.sym} 1880 370 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 400 0 0 {name=MXN_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 370 0 0 {name=l37 lab=gatep}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l38 lab=chop}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 280 700 0 0 {name=l42 lab=gatep}
C {devices/lab_pin.sym} 320 730 0 0 {name=l43 lab=sourcep}
C {devices/lab_pin.sym} 320 700 0 0 {name=l44 lab=vss}
T {MP1, MP2: small gates, a light load on the la_stage outputs through the chopper} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 700 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 540 700 0 0 {name=l46 lab=gaten}
C {devices/lab_pin.sym} 580 730 0 0 {name=l47 lab=sourcen}
C {devices/lab_pin.sym} 580 700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 700 0 0 {name=RS W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l49 lab=sourcep}
C {devices/lab_pin.sym} 820 730 0 0 {name=l50 lab=sourcen}
C {devices/lab_pin.sym} 800 700 0 0 {name=l51 lab=vss}
T {RS: 11 kOhm degeneration keeps the pair monotonic past the largest level} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 700 0 0 {name=RT1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l52 lab=sourcep}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l54 lab=vss}
T {RT1, RT2: resistor tails of 13 kOhm, about 40 uA a side. A MOS tail would leave saturation at ss_cold once RS carries a whole tail at the largest level} 1120 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 700 0 0 {name=RT2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 670 0 0 {name=l55 lab=sourcen}
C {devices/lab_pin.sym} 1340 730 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RP W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l60 lab=vss}
T {RP, RN: 7.4 kOhm, differential gain about 1, outputs 1.05 to 1.6 V at the crossing} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 700 0 0 {name=RN W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 670 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1860 730 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 1840 700 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MI0_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l64 lab=level0b}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l65 lab=level0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l67 lab=vdd}
T {MI0: level bit 0 inverter} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MI0_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 0 {name=l68 lab=level0b}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l69 lab=level0}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=MON0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l72 lab=outp}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l73 lab=level0}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l74 lab=sink0}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l75 lab=vss}
T {MON, MOFF: steer each bit into outp or into vdd, so the sinks never starve} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1300 0 0 {name=MOFF0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l77 lab=level0b}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l78 lab=sink0}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MS0 W=4 L=13 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l80 lab=sink0}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l83 lab=vss}
T {MS0 to MS4: units of two 2/13 fingers, 1 to 16 units, about 20 mV of chopped input a code at tt. L settles at a mean of 19 to 24 over the corners (track bench, clean-clone run of ac7a901), away from the major carry at 15/16: at 2/9 the level sat there, every step switched all five sinks, and the track bench took twice the CPU time. The top codes lie beyond the pair at the slow corners, where the level's table stops} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MI1_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l84 lab=level1b}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l85 lab=level1}
C {devices/lab_pin.sym} 840 970 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=MI1_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l88 lab=level1b}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l89 lab=level1}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1300 0 0 {name=MON1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l92 lab=outp}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l93 lab=level1}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l94 lab=sink1}
C {devices/lab_pin.sym} 840 1300 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1300 0 0 {name=MOFF1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l97 lab=level1b}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l98 lab=sink1}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1600 0 0 {name=MS1 W=8 L=13 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l100 lab=sink1}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l101 lab=nbias}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1000 0 0 {name=MI2_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1030 0 0 {name=l104 lab=level2b}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l105 lab=level2}
C {devices/lab_pin.sym} 1360 970 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MI2_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l108 lab=level2b}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l109 lab=level2}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1300 0 0 {name=MON2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l112 lab=outp}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l113 lab=level2}
C {devices/lab_pin.sym} 1360 1330 0 0 {name=l114 lab=sink2}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1300 0 0 {name=MOFF2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l117 lab=level2b}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l118 lab=sink2}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1600 0 0 {name=MS2 W=16 L=13 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1570 0 0 {name=l120 lab=sink2}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l121 lab=nbias}
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1000 0 0 {name=MI3_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1030 0 0 {name=l124 lab=level3b}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l125 lab=level3}
C {devices/lab_pin.sym} 1880 970 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1000 0 0 {name=MI3_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l128 lab=level3b}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l129 lab=level3}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1300 0 0 {name=MON3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l132 lab=outp}
C {devices/lab_pin.sym} 1840 1300 0 0 {name=l133 lab=level3}
C {devices/lab_pin.sym} 1880 1330 0 0 {name=l134 lab=sink3}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1300 0 0 {name=MOFF3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1270 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 2100 1300 0 0 {name=l137 lab=level3b}
C {devices/lab_pin.sym} 2140 1330 0 0 {name=l138 lab=sink3}
C {devices/lab_pin.sym} 2140 1300 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1600 0 0 {name=MS3 W=32 L=13 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1570 0 0 {name=l140 lab=sink3}
C {devices/lab_pin.sym} 1840 1600 0 0 {name=l141 lab=nbias}
C {devices/lab_pin.sym} 1880 1630 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1000 0 0 {name=MI4_P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l144 lab=level4b}
C {devices/lab_pin.sym} 2360 1000 0 0 {name=l145 lab=level4}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2400 1000 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1000 0 0 {name=MI4_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 970 0 0 {name=l148 lab=level4b}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l149 lab=level4}
C {devices/lab_pin.sym} 2660 1030 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2660 1000 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1300 0 0 {name=MON4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l152 lab=outp}
C {devices/lab_pin.sym} 2360 1300 0 0 {name=l153 lab=level4}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l154 lab=sink4}
C {devices/lab_pin.sym} 2400 1300 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1300 0 0 {name=MOFF4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 1270 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l157 lab=level4b}
C {devices/lab_pin.sym} 2660 1330 0 0 {name=l158 lab=sink4}
C {devices/lab_pin.sym} 2660 1300 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1600 0 0 {name=MS4 W=64 L=13 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l160 lab=sink4}
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l161 lab=nbias}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2400 1600 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1900 0 0 {name=MDUM0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l164 lab=outn}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1900 0 0 {name=MDUM1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1870 0 0 {name=l168 lab=outn}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 580 1930 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1900 0 0 {name=MDUM2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l172 lab=outn}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 840 1930 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 840 1900 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1900 0 0 {name=MDUM3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1870 0 0 {name=l176 lab=outn}
C {devices/lab_pin.sym} 1060 1900 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1100 1930 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1100 1900 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1900 0 0 {name=MDUM4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 1870 0 0 {name=l180 lab=outn}
C {devices/lab_pin.sym} 1320 1900 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1360 1930 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1360 1900 0 0 {name=l183 lab=vss}
T {MDUM0 to MDUM4: off switches on outn, twice MON's width, that give outn the load that MON's drains and the sinks behind them give outp, so that the tracking comparator's kickback moves both alike (its trip at level 16 moved from 60 mV below the stage's crossing to 2 mV in track_comparator_offset at tt)} 340 1940 0 0 0.2 0.2 {}
