v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp comparator} -400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -720 0 0 {name=p5 lab=CAL_EN}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=BIAS}
C {iopin.sym} -400 -680 0 0 {name=p7 lab=CMP}
T {CAL_EN inverter: L 1 pull-up leaks 3 nA at ff_hot} -20 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=CAL_EN}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -600 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -630 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 140 -600 0 0 {name=l6 lab=CAL_EN}
C {lab_pin.sym} 180 -570 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 -600 0 0 {name=l8 lab=VSS}
T {EN for the pull-up off-switches} 300 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -600 0 0 {name=MI3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -630 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 300 -600 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 340 -570 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 340 -600 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -600 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 460 -600 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 500 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 500 -600 0 0 {name=l16 lab=VSS}
T {two lntc5 units on BIAS, a fixed gate load whatever the comparator draws, 0.33 uA at tt} -20 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -310 0 0 {name=MB1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -340 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -310 0 0 {name=l18 lab=BIAS}
C {lab_pin.sym} 20 -280 0 0 {name=l19 lab=BU}
C {lab_pin.sym} 20 -310 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -310 0 0 {name=MB2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -340 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 140 -310 0 0 {name=l22 lab=BIAS}
C {lab_pin.sym} 180 -280 0 0 {name=l23 lab=BU}
C {lab_pin.sym} 180 -310 0 0 {name=l24 lab=VDD}
T {off-switch in series with the BIAS units, pfet_01v8 in triode} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -310 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -340 0 0 {name=l25 lab=BU}
C {lab_pin.sym} 300 -310 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 340 -280 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 340 -310 0 0 {name=l28 lab=VDD}
T {NMOS diode and 1:1 copy, two units each, strong inversion} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -310 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -340 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 460 -310 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 500 -280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 500 -310 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -310 0 0 {name=MN2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -340 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 620 -310 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 660 -280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 660 -310 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -310 0 0 {name=MR1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -340 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 780 -310 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 820 -280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -310 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -310 0 0 {name=MR2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -340 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 940 -310 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 980 -280 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 -310 0 0 {name=l44 lab=VSS}
T {holds NB low while disabled} 1100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -310 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -340 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1100 -310 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1140 -280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1140 -310 0 0 {name=l48 lab=VSS}
T {PMOS diode: one unit of the tail array, W 4 L 4 so that the tail keeps 0.1 V of margin at ss_cold} 1260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -310 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -340 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1260 -310 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1300 -280 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 1300 -310 0 0 {name=l52 lab=VDD}
T {pulls PB to VDD while disabled} 1420 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -310 0 0 {name=MSW2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -340 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -310 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1460 -280 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 1460 -310 0 0 {name=l56 lab=VDD}
T {tail: 36 units of the PB diode, 12 uA at tt. The current sets the delay at ff_hot, where BIAS is lowest} -20 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 20 90 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 20 60 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 60 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 140 60 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 180 90 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 180 60 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 60 0 0 {name=MT3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 300 60 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 340 90 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 340 60 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 60 0 0 {name=MT4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 460 60 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 500 90 0 0 {name=l71 lab=TAIL}
C {lab_pin.sym} 500 60 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 60 0 0 {name=MT5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 660 90 0 0 {name=l75 lab=TAIL}
C {lab_pin.sym} 660 60 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=MT6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 780 60 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 820 90 0 0 {name=l79 lab=TAIL}
C {lab_pin.sym} 820 60 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 60 0 0 {name=MT7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 940 60 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 980 90 0 0 {name=l83 lab=TAIL}
C {lab_pin.sym} 980 60 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 60 0 0 {name=MT8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1100 60 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1140 90 0 0 {name=l87 lab=TAIL}
C {lab_pin.sym} 1140 60 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 60 0 0 {name=MT9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1260 60 0 0 {name=l90 lab=PB}
C {lab_pin.sym} 1300 90 0 0 {name=l91 lab=TAIL}
C {lab_pin.sym} 1300 60 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 60 0 0 {name=MT10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1420 60 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 1460 90 0 0 {name=l95 lab=TAIL}
C {lab_pin.sym} 1460 60 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 60 0 0 {name=MT11 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1580 60 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 1620 90 0 0 {name=l99 lab=TAIL}
C {lab_pin.sym} 1620 60 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 60 0 0 {name=MT12 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1740 60 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 1780 90 0 0 {name=l103 lab=TAIL}
C {lab_pin.sym} 1780 60 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 60 0 0 {name=MT13 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1900 60 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1940 90 0 0 {name=l107 lab=TAIL}
C {lab_pin.sym} 1940 60 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 60 0 0 {name=MT14 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2060 60 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 2100 90 0 0 {name=l111 lab=TAIL}
C {lab_pin.sym} 2100 60 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 60 0 0 {name=MT15 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2220 60 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 2260 90 0 0 {name=l115 lab=TAIL}
C {lab_pin.sym} 2260 60 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 60 0 0 {name=MT16 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2380 60 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 2420 90 0 0 {name=l119 lab=TAIL}
C {lab_pin.sym} 2420 60 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 60 0 0 {name=MT17 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 30 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2540 60 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 2580 90 0 0 {name=l123 lab=TAIL}
C {lab_pin.sym} 2580 60 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 60 0 0 {name=MT18 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2700 60 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 2740 90 0 0 {name=l127 lab=TAIL}
C {lab_pin.sym} 2740 60 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 60 0 0 {name=MT19 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 30 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2860 60 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 2900 90 0 0 {name=l131 lab=TAIL}
C {lab_pin.sym} 2900 60 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 60 0 0 {name=MT20 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 30 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 3020 60 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 3060 90 0 0 {name=l135 lab=TAIL}
C {lab_pin.sym} 3060 60 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 60 0 0 {name=MT21 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 3180 60 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 3220 90 0 0 {name=l139 lab=TAIL}
C {lab_pin.sym} 3220 60 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 60 0 0 {name=MT22 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 30 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 3340 60 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 3380 90 0 0 {name=l143 lab=TAIL}
C {lab_pin.sym} 3380 60 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 60 0 0 {name=MT23 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3540 30 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 3500 60 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 3540 90 0 0 {name=l147 lab=TAIL}
C {lab_pin.sym} 3540 60 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 60 0 0 {name=MT24 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3700 30 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 3660 60 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 3700 90 0 0 {name=l151 lab=TAIL}
C {lab_pin.sym} 3700 60 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 60 0 0 {name=MT25 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 30 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3820 60 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 3860 90 0 0 {name=l155 lab=TAIL}
C {lab_pin.sym} 3860 60 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 60 0 0 {name=MT26 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 30 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 3980 60 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 4020 90 0 0 {name=l159 lab=TAIL}
C {lab_pin.sym} 4020 60 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 60 0 0 {name=MT27 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 30 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 4140 60 0 0 {name=l162 lab=PB}
C {lab_pin.sym} 4180 90 0 0 {name=l163 lab=TAIL}
C {lab_pin.sym} 4180 60 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 60 0 0 {name=MT28 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4340 30 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 4300 60 0 0 {name=l166 lab=PB}
C {lab_pin.sym} 4340 90 0 0 {name=l167 lab=TAIL}
C {lab_pin.sym} 4340 60 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 60 0 0 {name=MT29 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4500 30 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 4460 60 0 0 {name=l170 lab=PB}
C {lab_pin.sym} 4500 90 0 0 {name=l171 lab=TAIL}
C {lab_pin.sym} 4500 60 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4640 60 0 0 {name=MT30 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4660 30 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 4620 60 0 0 {name=l174 lab=PB}
C {lab_pin.sym} 4660 90 0 0 {name=l175 lab=TAIL}
C {lab_pin.sym} 4660 60 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 60 0 0 {name=MT31 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 30 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 4780 60 0 0 {name=l178 lab=PB}
C {lab_pin.sym} 4820 90 0 0 {name=l179 lab=TAIL}
C {lab_pin.sym} 4820 60 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 60 0 0 {name=MT32 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 30 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 4940 60 0 0 {name=l182 lab=PB}
C {lab_pin.sym} 4980 90 0 0 {name=l183 lab=TAIL}
C {lab_pin.sym} 4980 60 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 60 0 0 {name=MT33 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5140 30 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 5100 60 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 5140 90 0 0 {name=l187 lab=TAIL}
C {lab_pin.sym} 5140 60 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 60 0 0 {name=MT34 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 30 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 5260 60 0 0 {name=l190 lab=PB}
C {lab_pin.sym} 5300 90 0 0 {name=l191 lab=TAIL}
C {lab_pin.sym} 5300 60 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5440 60 0 0 {name=MT35 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5460 30 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 5420 60 0 0 {name=l194 lab=PB}
C {lab_pin.sym} 5460 90 0 0 {name=l195 lab=TAIL}
C {lab_pin.sym} 5460 60 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 60 0 0 {name=MT36 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 30 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 5580 60 0 0 {name=l198 lab=PB}
C {lab_pin.sym} 5620 90 0 0 {name=l199 lab=TAIL}
C {lab_pin.sym} 5620 60 0 0 {name=l200 lab=VDD}
T {holds TAIL low while disabled, so the pair is off} 5740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5760 60 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 30 0 0 {name=l201 lab=TAIL}
C {lab_pin.sym} 5740 60 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} 5780 90 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 5780 60 0 0 {name=l204 lab=VSS}
T {pair W 16 L 2, 32 um2 a side: in triode at the start of the ramp its whole gate charge comes from the ramp, which sets the crossing error at fs. 24 um gave 0.56% there} -20 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=MP1 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l205 lab=TAIL}
C {lab_pin.sym} -20 350 0 0 {name=l206 lab=INP}
C {lab_pin.sym} 20 380 0 0 {name=l207 lab=DA}
C {lab_pin.sym} 20 350 0 0 {name=l208 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 350 0 0 {name=MP2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l209 lab=TAIL}
C {lab_pin.sym} 140 350 0 0 {name=l210 lab=INN}
C {lab_pin.sym} 180 380 0 0 {name=l211 lab=DB}
C {lab_pin.sym} 180 350 0 0 {name=l212 lab=TAIL}
T {diode loads: lvt W/L 4 at 9 um2, so that DA stays near 0.5 V with the whole tail current and the ramp-side device leaves triode early in the ramp} -20 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=MLA1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l213 lab=DA}
C {lab_pin.sym} -20 620 0 0 {name=l214 lab=DA}
C {lab_pin.sym} 20 650 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 20 620 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 620 0 0 {name=MLA2 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 590 0 0 {name=l217 lab=DA}
C {lab_pin.sym} 140 620 0 0 {name=l218 lab=DA}
C {lab_pin.sym} 180 650 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 180 620 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 620 0 0 {name=MLB1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 590 0 0 {name=l221 lab=DB}
C {lab_pin.sym} 300 620 0 0 {name=l222 lab=DB}
C {lab_pin.sym} 340 650 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 340 620 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 620 0 0 {name=MLB2 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 590 0 0 {name=l225 lab=DB}
C {lab_pin.sym} 460 620 0 0 {name=l226 lab=DB}
C {lab_pin.sym} 500 650 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 500 620 0 0 {name=l228 lab=VSS}
T {cross-coupled: half the diode, gain 2 without hysteresis} 620 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 620 0 0 {name=MXA1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 590 0 0 {name=l229 lab=DA}
C {lab_pin.sym} 620 620 0 0 {name=l230 lab=DB}
C {lab_pin.sym} 660 650 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 660 620 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 620 0 0 {name=MXB1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 590 0 0 {name=l233 lab=DB}
C {lab_pin.sym} 780 620 0 0 {name=l234 lab=DA}
C {lab_pin.sym} 820 650 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l236 lab=VSS}
T {copies of the DA diodes, two thirds of the DA current: pull X down while the ramp is below VREF} -20 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 910 0 0 {name=MCA1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 880 0 0 {name=l237 lab=X}
C {lab_pin.sym} -20 910 0 0 {name=l238 lab=DA}
C {lab_pin.sym} 20 940 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 20 910 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 910 0 0 {name=MCA2 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 880 0 0 {name=l241 lab=X}
C {lab_pin.sym} 140 910 0 0 {name=l242 lab=DA}
C {lab_pin.sym} 180 940 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 180 910 0 0 {name=l244 lab=VSS}
T {copies of the DB diodes into the PMOS mirror, as on the DA side} 300 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 910 0 0 {name=MCB1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 880 0 0 {name=l245 lab=PX}
C {lab_pin.sym} 300 910 0 0 {name=l246 lab=DB}
C {lab_pin.sym} 340 940 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 340 910 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 910 0 0 {name=MCB2 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l249 lab=PX}
C {lab_pin.sym} 460 910 0 0 {name=l250 lab=DB}
C {lab_pin.sym} 500 940 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 500 910 0 0 {name=l252 lab=VSS}
T {PMOS mirror: three W 2 L 2 units a side. Its mismatch is divided by the first stage gain, and its small gate keeps the PX pole fast.} 620 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 910 0 0 {name=MMA1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 880 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 620 910 0 0 {name=l254 lab=PX}
C {lab_pin.sym} 660 940 0 0 {name=l255 lab=PX}
C {lab_pin.sym} 660 910 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 910 0 0 {name=MMA2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 880 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 780 910 0 0 {name=l258 lab=PX}
C {lab_pin.sym} 820 940 0 0 {name=l259 lab=PX}
C {lab_pin.sym} 820 910 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 910 0 0 {name=MMA3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 880 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 940 910 0 0 {name=l262 lab=PX}
C {lab_pin.sym} 980 940 0 0 {name=l263 lab=PX}
C {lab_pin.sym} 980 910 0 0 {name=l264 lab=VDD}
T {output side 12.5% wider: with the mirror drain offset the trip leads by about 8.4 mV at tt with the W 16 pair, which cancels most of the lag on the ramp. At 10% the drawn layout missed 25 ns at ss_cold, and ff_hot still decides about 4 ns after the crossing} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 910 0 0 {name=MMB1 L=2 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 880 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1100 910 0 0 {name=l266 lab=PX}
C {lab_pin.sym} 1140 940 0 0 {name=l267 lab=X}
C {lab_pin.sym} 1140 910 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 910 0 0 {name=MMB2 L=2 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 880 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 1260 910 0 0 {name=l270 lab=PX}
C {lab_pin.sym} 1300 940 0 0 {name=l271 lab=X}
C {lab_pin.sym} 1300 910 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 910 0 0 {name=MMB3 L=2 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 880 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1420 910 0 0 {name=l274 lab=PX}
C {lab_pin.sym} 1460 940 0 0 {name=l275 lab=X}
C {lab_pin.sym} 1460 910 0 0 {name=l276 lab=VDD}
T {pulls PX to VDD while disabled} 1580 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 910 0 0 {name=MSW3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 880 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 1580 910 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 1620 940 0 0 {name=l279 lab=PX}
C {lab_pin.sym} 1620 910 0 0 {name=l280 lab=VDD}
T {holds X low while disabled} 1740 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 910 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 880 0 0 {name=l281 lab=X}
C {lab_pin.sym} 1740 910 0 0 {name=l282 lab=ENB}
C {lab_pin.sym} 1780 940 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1780 910 0 0 {name=l284 lab=VSS}
T {detector: weak L 1 pull-up, lvt W 2 pull-down, trips near 0.5 V. The shorter pull-up halves its gate on X and the wider pull-down lowers the trip, which saves about 2 ns at ss_cold on the drawn layout} -20 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MO1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l286 lab=X}
C {lab_pin.sym} 20 1310 0 0 {name=l287 lab=Y}
C {lab_pin.sym} 20 1280 0 0 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1280 0 0 {name=MO2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1250 0 0 {name=l289 lab=Y}
C {lab_pin.sym} 140 1280 0 0 {name=l290 lab=X}
C {lab_pin.sym} 180 1310 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 180 1280 0 0 {name=l292 lab=VSS}
T {NOR with ENB: pfet_01v8 enable switch, lvt pull-up at L 1 against leakage} 300 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1280 0 0 {name=MO3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1250 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 300 1280 0 0 {name=l294 lab=ENB}
C {lab_pin.sym} 340 1310 0 0 {name=l295 lab=NOR}
C {lab_pin.sym} 340 1280 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1280 0 0 {name=MO4 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1250 0 0 {name=l297 lab=NOR}
C {lab_pin.sym} 460 1280 0 0 {name=l298 lab=Y}
C {lab_pin.sym} 500 1310 0 0 {name=l299 lab=CMP}
C {lab_pin.sym} 500 1280 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1280 0 0 {name=MO5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1250 0 0 {name=l301 lab=CMP}
C {lab_pin.sym} 620 1280 0 0 {name=l302 lab=Y}
C {lab_pin.sym} 660 1310 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 660 1280 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MO6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 0 {name=l305 lab=CMP}
C {lab_pin.sym} 780 1280 0 0 {name=l306 lab=ENB}
C {lab_pin.sym} 820 1310 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 820 1280 0 0 {name=l308 lab=VSS}
