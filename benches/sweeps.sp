* iref source currents against temperature

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* core with both loops closed, as in iref_analog
x1 VDD 0 CORE_OUT BIAS BIAS PD4 PD4 iref_core
vsense CORE_OUT IDIFF 0

* trim mirror at code 32 with the ramp copy off, as after calibration
x2 VDD 0 IDIFF CODE5 0 0 0 0 0 0 IOUT IRAMP trim_mirror
vcode5 code5_source 0 {vdd}
rcode5 code5_source CODE5 100
xload IOUT IOUT 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vramp IRAMP 0 0.6

.control
* drain currents of the subtracter's copy units
* The ten NMOS units on NG4 carry I1 and the eleven PMOS units on BIAS carry
* N x I2. These device names hold only in the schematic, so run with --schematic.
save i(vsense)
+ @m.x1.x3.xm1_1.msky130_fd_pr__nfet_01v8[id] @m.x1.x3.xm1_2.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.x3.xm1_3.msky130_fd_pr__nfet_01v8[id] @m.x1.x3.xm1_4.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.x3.xm1_5.msky130_fd_pr__nfet_01v8[id] @m.x1.x3.xm1_6.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.x3.xm1_7.msky130_fd_pr__nfet_01v8[id] @m.x1.x3.xm1_8.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.x3.xm1_9.msky130_fd_pr__nfet_01v8[id] @m.x1.x3.xm1_10.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.x3.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.x3.xm3_2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.x3.xm3_3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.x3.xm3_4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.x3.xm3_5.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.x3.xm3_6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.x3.xm3_7.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.x3.xm3_8.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.x3.xm3_9.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.x3.xm3_10.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.x3.xm3_11.msky130_fd_pr__pfet_01v8_lvt[id]
dc temp -20 85 1

* sum each group of units
let i1 = abs(@m.x1.x3.xm1_1.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_2.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_3.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_4.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_5.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_6.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_7.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_8.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_9.msky130_fd_pr__nfet_01v8[id])
let i1 = i1 + abs(@m.x1.x3.xm1_10.msky130_fd_pr__nfet_01v8[id])
let ni2 = abs(@m.x1.x3.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_2.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_3.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_4.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_5.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_6.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_7.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_8.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_9.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_10.msky130_fd_pr__pfet_01v8_lvt[id])
let ni2 = ni2 + abs(@m.x1.x3.xm3_11.msky130_fd_pr__pfet_01v8_lvt[id])
let idiff = abs(i(vsense))

* write the sweep for the line fit
set wr_singlescale
set wr_vecnames
wrdata sweeps.dat i1 ni2 idiff
meas dc i1_27 find i1 at=27
meas dc ni2_27 find ni2 at=27
meas dc idiff_27 find idiff at=27
let i1_ua = i1_27 * 1e6
let ni2_ua = ni2_27 * 1e6
let idiff_ua = idiff_27 * 1e6
print i1_ua ni2_ua idiff_ua
.endc

.end
