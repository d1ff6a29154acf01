v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=RAMP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=RAMP_RST}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=RAMP_RST}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=RST_B}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {input inverter pull-up: pfet_01v8, since an lvt device leaks 0.4 uA at ff_hot} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=RST_B}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=RAMP_RST}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=VSS}
T {input inverter: minimum size, light load} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=RST_B}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {driver pull-up: pfet_01v8 for low leakage, turns the switch on within 2 ns} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=RST_B}
C {lab_pin.sym} 320 -150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l16 lab=VSS}
T {driver pull-down: releases the ramp within 1 ns} 360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l17 lab=RAMP}
C {lab_pin.sym} 580 -180 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 620 -150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -180 0 0 {name=l20 lab=VSS}
T {reset switch: 150 Ohm at ss 1.62 V, short L keeps drain small, leaks 0.1 nA at ff_hot} 660 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -180 0 0 {name=C1 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -210 0 0 {name=l21 lab=RAMP}
C {lab_pin.sym} 900 -150 0 0 {name=l22 lab=VSS}
T {1.670 pF unit} 910 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -180 0 0 {name=C2 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -210 0 0 {name=l23 lab=RAMP}
C {lab_pin.sym} 1060 -150 0 0 {name=l24 lab=VSS}
T {1.670 pF unit} 1070 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -180 0 0 {name=C3 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l25 lab=RAMP}
C {lab_pin.sym} 1220 -150 0 0 {name=l26 lab=VSS}
T {1.670 pF unit} 1230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -180 0 0 {name=C4 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -210 0 0 {name=l27 lab=RAMP}
C {lab_pin.sym} 1380 -150 0 0 {name=l28 lab=VSS}
T {1.670 pF unit} 1390 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -180 0 0 {name=C5 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -210 0 0 {name=l29 lab=RAMP}
C {lab_pin.sym} 1540 -150 0 0 {name=l30 lab=VSS}
T {1.670 pF unit} 1550 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -180 0 0 {name=C6 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -210 0 0 {name=l31 lab=RAMP}
C {lab_pin.sym} 1700 -150 0 0 {name=l32 lab=VSS}
T {1.670 pF unit} 1710 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -180 0 0 {name=C7 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -210 0 0 {name=l33 lab=RAMP}
C {lab_pin.sym} 1860 -150 0 0 {name=l34 lab=VSS}
T {1.670 pF unit} 1870 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -180 0 0 {name=C8 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 0 {name=l35 lab=RAMP}
C {lab_pin.sym} 2020 -150 0 0 {name=l36 lab=VSS}
T {1.670 pF unit} 2030 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -180 0 0 {name=C9 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 -210 0 0 {name=l37 lab=RAMP}
C {lab_pin.sym} 2180 -150 0 0 {name=l38 lab=VSS}
T {1.670 pF unit} 2190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -180 0 0 {name=C10 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 -210 0 0 {name=l39 lab=RAMP}
C {lab_pin.sym} 2340 -150 0 0 {name=l40 lab=VSS}
T {1.670 pF unit} 2350 -110 0 0 0.2 0.2 {}
T {ten 28.75 um squares give 16.70 pF and keep each side under 30 um} 900 -280 0 0 0.2 0.2 {}
