v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp comparator} -400 -1200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1080 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1060 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -1040 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -1020 0 0 {name=p5 lab=CAL_EN}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=BIAS}
C {iopin.sym} -400 -980 0 0 {name=p7 lab=CMP}
T {CAL_EN inverter: L 1 pull-up leaks 3 nA at ff_hot} -420 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -700 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -380 -670 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -420 -700 0 0 {name=l3 lab=CAL_EN}
C {lab_pin.sym} -380 -700 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -380 -370 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 -400 0 0 {name=l7 lab=CAL_EN}
C {lab_pin.sym} -380 -400 0 0 {name=l8 lab=VSS}
T {tail: 17 units of the lntc5 PMOS (W 4, L 8) on BIAS, 2.8 uA at tt. One BIAS-sized pair of units gives about 40 ns.} -400 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -1200 0 0 {name=MT1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -1230 0 0 {name=lt1 lab=VDD}
C {lab_pin.sym} -380 -1170 0 0 {name=lt2 lab=TAILU}
C {lab_pin.sym} -420 -1200 0 0 {name=lt3 lab=BIAS}
C {lab_pin.sym} -380 -1200 0 0 {name=lt4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -1200 0 0 {name=MT2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -1230 0 0 {name=lt5 lab=VDD}
C {lab_pin.sym} -230 -1170 0 0 {name=lt6 lab=TAILU}
C {lab_pin.sym} -270 -1200 0 0 {name=lt7 lab=BIAS}
C {lab_pin.sym} -230 -1200 0 0 {name=lt8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -1200 0 0 {name=MT3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -1230 0 0 {name=lt9 lab=VDD}
C {lab_pin.sym} -80 -1170 0 0 {name=lt10 lab=TAILU}
C {lab_pin.sym} -120 -1200 0 0 {name=lt11 lab=BIAS}
C {lab_pin.sym} -80 -1200 0 0 {name=lt12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -1200 0 0 {name=MT4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 -1230 0 0 {name=lt13 lab=VDD}
C {lab_pin.sym} 70 -1170 0 0 {name=lt14 lab=TAILU}
C {lab_pin.sym} 30 -1200 0 0 {name=lt15 lab=BIAS}
C {lab_pin.sym} 70 -1200 0 0 {name=lt16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1200 0 0 {name=MT5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 0 {name=lt17 lab=VDD}
C {lab_pin.sym} 220 -1170 0 0 {name=lt18 lab=TAILU}
C {lab_pin.sym} 180 -1200 0 0 {name=lt19 lab=BIAS}
C {lab_pin.sym} 220 -1200 0 0 {name=lt20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -1200 0 0 {name=MT6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -1230 0 0 {name=lt21 lab=VDD}
C {lab_pin.sym} 370 -1170 0 0 {name=lt22 lab=TAILU}
C {lab_pin.sym} 330 -1200 0 0 {name=lt23 lab=BIAS}
C {lab_pin.sym} 370 -1200 0 0 {name=lt24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -1200 0 0 {name=MT7 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -1230 0 0 {name=lt25 lab=VDD}
C {lab_pin.sym} 520 -1170 0 0 {name=lt26 lab=TAILU}
C {lab_pin.sym} 480 -1200 0 0 {name=lt27 lab=BIAS}
C {lab_pin.sym} 520 -1200 0 0 {name=lt28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -1200 0 0 {name=MT8 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -1230 0 0 {name=lt29 lab=VDD}
C {lab_pin.sym} 670 -1170 0 0 {name=lt30 lab=TAILU}
C {lab_pin.sym} 630 -1200 0 0 {name=lt31 lab=BIAS}
C {lab_pin.sym} 670 -1200 0 0 {name=lt32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1200 0 0 {name=MT9 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1230 0 0 {name=lt33 lab=VDD}
C {lab_pin.sym} 820 -1170 0 0 {name=lt34 lab=TAILU}
C {lab_pin.sym} 780 -1200 0 0 {name=lt35 lab=BIAS}
C {lab_pin.sym} 820 -1200 0 0 {name=lt36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -1200 0 0 {name=MT10 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -1230 0 0 {name=lt37 lab=VDD}
C {lab_pin.sym} 970 -1170 0 0 {name=lt38 lab=TAILU}
C {lab_pin.sym} 930 -1200 0 0 {name=lt39 lab=BIAS}
C {lab_pin.sym} 970 -1200 0 0 {name=lt40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1200 0 0 {name=MT11 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -1230 0 0 {name=lt41 lab=VDD}
C {lab_pin.sym} 1120 -1170 0 0 {name=lt42 lab=TAILU}
C {lab_pin.sym} 1080 -1200 0 0 {name=lt43 lab=BIAS}
C {lab_pin.sym} 1120 -1200 0 0 {name=lt44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -1200 0 0 {name=MT12 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -1230 0 0 {name=lt45 lab=VDD}
C {lab_pin.sym} 1270 -1170 0 0 {name=lt46 lab=TAILU}
C {lab_pin.sym} 1230 -1200 0 0 {name=lt47 lab=BIAS}
C {lab_pin.sym} 1270 -1200 0 0 {name=lt48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1200 0 0 {name=MT13 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 0 {name=lt49 lab=VDD}
C {lab_pin.sym} 1420 -1170 0 0 {name=lt50 lab=TAILU}
C {lab_pin.sym} 1380 -1200 0 0 {name=lt51 lab=BIAS}
C {lab_pin.sym} 1420 -1200 0 0 {name=lt52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -1200 0 0 {name=MT14 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -1230 0 0 {name=lt53 lab=VDD}
C {lab_pin.sym} 1570 -1170 0 0 {name=lt54 lab=TAILU}
C {lab_pin.sym} 1530 -1200 0 0 {name=lt55 lab=BIAS}
C {lab_pin.sym} 1570 -1200 0 0 {name=lt56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -1200 0 0 {name=MT15 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -1230 0 0 {name=lt57 lab=VDD}
C {lab_pin.sym} 1720 -1170 0 0 {name=lt58 lab=TAILU}
C {lab_pin.sym} 1680 -1200 0 0 {name=lt59 lab=BIAS}
C {lab_pin.sym} 1720 -1200 0 0 {name=lt60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -1200 0 0 {name=MT16 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 -1230 0 0 {name=lt61 lab=VDD}
C {lab_pin.sym} 1870 -1170 0 0 {name=lt62 lab=TAILU}
C {lab_pin.sym} 1830 -1200 0 0 {name=lt63 lab=BIAS}
C {lab_pin.sym} 1870 -1200 0 0 {name=lt64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1200 0 0 {name=MT17 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 0 {name=lt65 lab=VDD}
C {lab_pin.sym} 2020 -1170 0 0 {name=lt66 lab=TAILU}
C {lab_pin.sym} 1980 -1200 0 0 {name=lt67 lab=BIAS}
C {lab_pin.sym} 2020 -1200 0 0 {name=lt68 lab=VDD}
T {off-switch: W 4 on its own well, 40 mV drop at ss_cold} 300 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MSW1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l17 lab=TAILU}
C {lab_pin.sym} 320 -870 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 280 -900 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 320 -900 0 0 {name=l20 lab=TAILU}
T {input pair: W 16 in four fingers for weak inversion, well on TAIL} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 20 -670 0 0 {name=l22 lab=DA}
C {lab_pin.sym} -20 -700 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 20 -700 0 0 {name=l24 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -700 0 0 {name=M3 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -730 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 170 -670 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 130 -700 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 170 -700 0 0 {name=l28 lab=TAIL}
T {diode loads: two 0.84/0.5 units a side. Mirrors use repeated single-finger units because nf changes the current per finger.} 0 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M4_1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 20 -370 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 20 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -400 0 0 {name=M4_2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l33 lab=DA}
C {lab_pin.sym} 170 -370 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 130 -400 0 0 {name=l35 lab=DA}
C {lab_pin.sym} 170 -400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M6_1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 320 -370 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l39 lab=DB}
C {lab_pin.sym} 320 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=M6_2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -430 0 0 {name=l41 lab=DB}
C {lab_pin.sym} 470 -370 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 430 -400 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 470 -400 0 0 {name=l44 lab=VSS}
T {cross-coupled: one unit a side, half the diode, no hysteresis} 600 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M5 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l45 lab=DA}
C {lab_pin.sym} 620 -370 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 620 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l49 lab=DB}
C {lab_pin.sym} 770 -370 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 730 -400 0 0 {name=l51 lab=DA}
C {lab_pin.sym} 770 -400 0 0 {name=l52 lab=VSS}
T {pull-down: four units, gain 2 over the diode} 900 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M8_1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l53 lab=X}
C {lab_pin.sym} 920 -370 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l55 lab=DA}
C {lab_pin.sym} 920 -400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -400 0 0 {name=M8_2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 0 {name=l57 lab=X}
C {lab_pin.sym} 1070 -370 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1030 -400 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 1070 -400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M8_3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l63 lab=DA}
C {lab_pin.sym} 1220 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -400 0 0 {name=M8_4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -430 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1370 -370 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1330 -400 0 0 {name=l67 lab=DA}
C {lab_pin.sym} 1370 -400 0 0 {name=l68 lab=VSS}
T {widened from 0.84 to 1.0 um to set -2.7 mV of offset, which cancels 9 ns of lag on the 0.3 V/us ramp} 1500 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=M9 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 1520 -370 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1480 -400 0 0 {name=l71 lab=DB}
C {lab_pin.sym} 1520 -400 0 0 {name=l72 lab=VSS}
T {cascode on TAIL holds M9 near the diode drain voltage at every supply} 1500 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=MC L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 0 {name=l73 lab=PD}
C {lab_pin.sym} 1520 -520 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 1480 -550 0 0 {name=l75 lab=TAIL}
C {lab_pin.sym} 1520 -550 0 0 {name=l76 lab=VSS}
T {PMOS mirror 1:4 in 0.42/1 units, L 1 keeps leakage low at ff_hot} 1500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1520 -670 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 1480 -700 0 0 {name=l79 lab=PD}
C {lab_pin.sym} 1520 -700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -700 0 0 {name=M11_1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -730 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1670 -670 0 0 {name=l82 lab=X}
C {lab_pin.sym} 1630 -700 0 0 {name=l83 lab=PD}
C {lab_pin.sym} 1670 -700 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=M11_2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1820 -670 0 0 {name=l86 lab=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l87 lab=PD}
C {lab_pin.sym} 1820 -700 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -700 0 0 {name=M11_3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -730 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1970 -670 0 0 {name=l90 lab=X}
C {lab_pin.sym} 1930 -700 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 1970 -700 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -700 0 0 {name=M11_4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2120 -670 0 0 {name=l94 lab=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l95 lab=PD}
C {lab_pin.sym} 2120 -700 0 0 {name=l96 lab=VDD}
T {holds X low while disabled} 2250 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -430 0 0 {name=l97 lab=X}
C {lab_pin.sym} 2270 -370 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2230 -400 0 0 {name=l99 lab=ENB}
C {lab_pin.sym} 2270 -400 0 0 {name=l100 lab=VSS}
T {detector: weak pull-up, lvt pull-down, trips near 0.65 V} 2400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2420 -670 0 0 {name=l102 lab=Y}
C {lab_pin.sym} 2380 -700 0 0 {name=l103 lab=X}
C {lab_pin.sym} 2420 -700 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -400 0 0 {name=M14 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l105 lab=Y}
C {lab_pin.sym} 2420 -370 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2380 -400 0 0 {name=l107 lab=X}
C {lab_pin.sym} 2420 -400 0 0 {name=l108 lab=VSS}
T {NOR with ENB: pfet_01v8 enable switch, lvt pull-up at L 1 against leakage} 2600 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -930 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2620 -870 0 0 {name=l110 lab=NOR}
C {lab_pin.sym} 2580 -900 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 2620 -900 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -700 0 0 {name=M16 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 0 {name=l113 lab=NOR}
C {lab_pin.sym} 2620 -670 0 0 {name=l114 lab=CMP}
C {lab_pin.sym} 2580 -700 0 0 {name=l115 lab=Y}
C {lab_pin.sym} 2620 -700 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l117 lab=CMP}
C {lab_pin.sym} 2620 -370 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2580 -400 0 0 {name=l119 lab=Y}
C {lab_pin.sym} 2620 -400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -430 0 0 {name=l121 lab=CMP}
C {lab_pin.sym} 2770 -370 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2730 -400 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 2770 -400 0 0 {name=l124 lab=VSS}
T {wire loads} 0 -160 0 0 0.2 0.2 {}
C {capa.sym} 0 -100 0 0 {name=Cw_ENB value=5f m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l125 lab=ENB}
C {lab_pin.sym} 0 -70 0 0 {name=l126 lab=VSS}
C {capa.sym} 150 -100 0 0 {name=Cw_TAILU value=5f m=1}
C {lab_pin.sym} 150 -130 0 0 {name=l127 lab=TAILU}
C {lab_pin.sym} 150 -70 0 0 {name=l128 lab=VSS}
C {capa.sym} 300 -100 0 0 {name=Cw_TAIL value=5f m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l129 lab=TAIL}
C {lab_pin.sym} 300 -70 0 0 {name=l130 lab=VSS}
C {capa.sym} 450 -100 0 0 {name=Cw_DA value=5f m=1}
C {lab_pin.sym} 450 -130 0 0 {name=l131 lab=DA}
C {lab_pin.sym} 450 -70 0 0 {name=l132 lab=VSS}
C {capa.sym} 600 -100 0 0 {name=Cw_DB value=5f m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l133 lab=DB}
C {lab_pin.sym} 600 -70 0 0 {name=l134 lab=VSS}
C {capa.sym} 750 -100 0 0 {name=Cw_PC value=5f m=1}
C {lab_pin.sym} 750 -130 0 0 {name=l135 lab=PC}
C {lab_pin.sym} 750 -70 0 0 {name=l136 lab=VSS}
C {capa.sym} 900 -100 0 0 {name=Cw_PD value=5f m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l137 lab=PD}
C {lab_pin.sym} 900 -70 0 0 {name=l138 lab=VSS}
C {capa.sym} 1050 -100 0 0 {name=Cw_X value=5f m=1}
C {lab_pin.sym} 1050 -130 0 0 {name=l139 lab=X}
C {lab_pin.sym} 1050 -70 0 0 {name=l140 lab=VSS}
C {capa.sym} 1200 -100 0 0 {name=Cw_Y value=5f m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l141 lab=Y}
C {lab_pin.sym} 1200 -70 0 0 {name=l142 lab=VSS}
C {capa.sym} 1350 -100 0 0 {name=Cw_NOR value=5f m=1}
C {lab_pin.sym} 1350 -130 0 0 {name=l143 lab=NOR}
C {lab_pin.sym} 1350 -70 0 0 {name=l144 lab=VSS}
C {capa.sym} 1500 -100 0 0 {name=Cw_CMP value=5f m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l145 lab=CMP}
C {lab_pin.sym} 1500 -70 0 0 {name=l146 lab=VSS}
