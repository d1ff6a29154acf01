v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=CAL_EN}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=BIAS}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=CMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M20 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=CAL_EN}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=VDD}
T {enable inverter: minimum size} -340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -420 -180 0 0 {name=l6 lab=CAL_EN}
C {lab_pin.sym} -380 -150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -180 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=BIAS}
C {lab_pin.sym} 20 -570 0 0 {name=l11 lab=TAILU}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=VDD}
T {tail unit: same W and L as the core unit} 60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l13 lab=TAILU}
C {lab_pin.sym} -20 -480 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 -450 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 -480 0 0 {name=l16 lab=VDD}
T {off-switch: 40 mV drop at ss_cold, regular Vt keeps it tight at ff_hot} 60 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 -360 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 -330 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 20 -360 0 0 {name=l20 lab=TAIL}
T {input pair: weak inversion for gm, small gate area for the ramp node} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -360 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -390 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 280 -360 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 320 -330 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 320 -360 0 0 {name=l24 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=DA}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=DA}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=VSS}
T {load diode} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -200 0 0 {name=M5 L=1 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 130 -200 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 170 -170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 170 -200 0 0 {name=l32 lab=VSS}
T {cross device: ratio to the diode sets the current gain, kept below one for no hysteresis} 210 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 320 -170 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=M7 L=1 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 430 -200 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 470 -170 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 470 -200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=X}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=DA}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=VSS}
T {output sink: mirror gain over the diode} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -200 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 730 -200 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 770 -170 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 770 -200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -400 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 730 -400 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 770 -370 0 0 {name=l51 lab=PD}
C {lab_pin.sym} 770 -400 0 0 {name=l52 lab=VDD}
T {PMOS mirror diode} 810 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 620 -370 0 0 {name=l55 lab=X}
C {lab_pin.sym} 620 -400 0 0 {name=l56 lab=VDD}
T {output source} 660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l57 lab=X}
C {lab_pin.sym} 880 -200 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 920 -170 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l60 lab=VSS}
T {holds X low while disabled} 960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=M13 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1080 -400 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1120 -370 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 1120 -400 0 0 {name=l64 lab=VDD}
T {weak pull-up: low trip point shortens the swing of X} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 1080 -200 0 0 {name=l66 lab=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=M15 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1420 -470 0 0 {name=l71 lab=NOR}
C {lab_pin.sym} 1420 -500 0 0 {name=l72 lab=VDD}
T {NOR gate: holds CMP low while disabled} 1460 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -380 0 0 {name=M16 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=l73 lab=NOR}
C {lab_pin.sym} 1380 -380 0 0 {name=l74 lab=Y}
C {lab_pin.sym} 1420 -350 0 0 {name=l75 lab=CMP}
C {lab_pin.sym} 1420 -380 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l77 lab=CMP}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 1420 -170 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -230 0 0 {name=l81 lab=CMP}
C {lab_pin.sym} 1530 -200 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1570 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1570 -200 0 0 {name=l84 lab=VSS}
C {capa.sym} 0 100 0 0 {name=Cw_ENB value=5f m=1}
C {lab_pin.sym} 0 70 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 0 130 0 0 {name=l86 lab=VSS}
C {capa.sym} 150 100 0 0 {name=Cw_TAILU value=5f m=1}
C {lab_pin.sym} 150 70 0 0 {name=l87 lab=TAILU}
C {lab_pin.sym} 150 130 0 0 {name=l88 lab=VSS}
C {capa.sym} 300 100 0 0 {name=Cw_TAIL value=5f m=1}
C {lab_pin.sym} 300 70 0 0 {name=l89 lab=TAIL}
C {lab_pin.sym} 300 130 0 0 {name=l90 lab=VSS}
C {capa.sym} 450 100 0 0 {name=Cw_DA value=5f m=1}
C {lab_pin.sym} 450 70 0 0 {name=l91 lab=DA}
C {lab_pin.sym} 450 130 0 0 {name=l92 lab=VSS}
C {capa.sym} 600 100 0 0 {name=Cw_DB value=5f m=1}
C {lab_pin.sym} 600 70 0 0 {name=l93 lab=DB}
C {lab_pin.sym} 600 130 0 0 {name=l94 lab=VSS}
C {capa.sym} 750 100 0 0 {name=Cw_PD value=5f m=1}
C {lab_pin.sym} 750 70 0 0 {name=l95 lab=PD}
C {lab_pin.sym} 750 130 0 0 {name=l96 lab=VSS}
C {capa.sym} 900 100 0 0 {name=Cw_X value=5f m=1}
C {lab_pin.sym} 900 70 0 0 {name=l97 lab=X}
C {lab_pin.sym} 900 130 0 0 {name=l98 lab=VSS}
C {capa.sym} 1050 100 0 0 {name=Cw_Y value=5f m=1}
C {lab_pin.sym} 1050 70 0 0 {name=l99 lab=Y}
C {lab_pin.sym} 1050 130 0 0 {name=l100 lab=VSS}
C {capa.sym} 1200 100 0 0 {name=Cw_NOR value=5f m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l101 lab=NOR}
C {lab_pin.sym} 1200 130 0 0 {name=l102 lab=VSS}
C {capa.sym} 1350 100 0 0 {name=Cw_CMP value=5f m=1}
C {lab_pin.sym} 1350 70 0 0 {name=l103 lab=CMP}
C {lab_pin.sym} 1350 130 0 0 {name=l104 lab=VSS}
