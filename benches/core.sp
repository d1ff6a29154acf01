* iref_core output into the trim mirror across the supply range

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* core with both loops closed, as in iref_analog
x1 VDD 0 CORE_OUT BIAS BIAS PD4 PD4 iref_core
vsense CORE_OUT IDIFF 0

* trim mirror at code 32 with the ramp copy off, as after calibration
.include ../build/xschem/trim_mirror.spice
x2 VDD 0 IDIFF CODE5 0 0 0 0 0 0 IOUT IRAMP trim_mirror
vcode5 code5_source 0 {vdd}
rcode5 code5_source CODE5 100
xload IOUT IOUT 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vramp IRAMP 0 0.6

.control
save i(vsense)
dc vsupply 1.62 1.98 0.01
meas dc idiff_nominal find i(vsense) at=1.8
let supply_pct = (vecmax(i(vsense)) - vecmin(i(vsense))) / abs(idiff_nominal) * 100
let idiff_ua = abs(idiff_nominal) * 1e6
print supply_pct idiff_ua
.endc

.end
