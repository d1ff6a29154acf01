* iref loop gain of each self-biased source

.include ../spice/iref_core.spice

* core with each loop opened between PD and PG
x1 VDD 0 IDIFF PD5 PG5 PD4 PG4 iref_core

* the rest of iref_analog, as the core's load
x4 VDD 0 IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT RAMP trim_mirror
x5 VDD 0 RAMP RAMP_RST ramp
x6 VDD 0 RAMP VREF CAL_EN PD5 CMP comparator

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* code 32, calibration off, ramp in reset
vcode5 code5_source 0 {vdd}
rcode5 code5_source CODE5 100
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0
vcal CAL_EN 0 0
vreset reset_source 0 {vdd}
rreset reset_source RAMP_RST 100
vvref vref_source 0 0.6
rvref vref_source VREF 1k
xload IOUT IOUT 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cload IOUT 0 50f
ccmp CMP 0 5f

* loop breaks: the inductor closes DC, the capacitor injects the test signal
lbreak4 PD4 PG4 1e9
cinject4 PG4 inject4 1
vinject4 inject4 0 dc 0 ac 1
lbreak5 PD5 PG5 1e9
cinject5 PG5 inject5 1
vinject5 inject5 0 dc 0 ac 0

.control
save v(PD4) v(PG4) v(PD5) v(PG5)
ac dec 20 1 10g
let lntc4_gain = vecmax(mag(v(PD4) / v(PG4)))
set lntc4_gain = "$&lntc4_gain"
alter vinject4 acmag = 0
alter vinject5 acmag = 1
ac dec 20 1 10g
let lntc5_gain = vecmax(mag(v(PD5) / v(PG5)))
let lntc4_gain = $lntc4_gain
print lntc4_gain lntc5_gain
.endc

.end
