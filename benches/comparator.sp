* iref ramp comparator: delay and load on the ramp

.include ../spice/iref_core.spice

.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param release=0.5u
.param link=1m
.csparam half={vdd/2}
.csparam release={release}

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* code, enable on from the start, ramp reset released at 0.5 us
vcode5 code5_source 0 {vdd*bit5}
rcode5 code5_source CODE5 100
vcode4 code4_source 0 {vdd*bit4}
rcode4 code4_source CODE4 100
vcode3 code3_source 0 {vdd*bit3}
rcode3 code3_source CODE3 100
vcode2 code2_source 0 {vdd*bit2}
rcode2 code2_source CODE2 100
vcode1 code1_source 0 {vdd*bit1}
rcode1 code1_source CODE1 100
vcode0 code0_source 0 {vdd*bit0}
rcode0 code0_source CODE0 100
vcal cal_source 0 {vdd}
rcal cal_source CAL_EN 100
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rreset reset_source RAMP_RST 100
vvref vref_source 0 0.6
rvref vref_source VREF 1k

* the blocks of iref_analog, with the comparator input on a link that can be opened
x1 VDD 0 IDIFF BIAS BIAS PD4 PD4 iref_core
x2 VDD 0 IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT RAMP trim_mirror
x3 VDD 0 RAMP RAMP_RST ramp
rlink RAMP INP {link}
xdut VDD 0 INP VREF CAL_EN BIAS CMP comparator
ccmp CMP 0 5f

* output load
vsense IOUT load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cload IOUT 0 50f

* ramp twin held open, for the capacitance at this corner
xtwin VDD 0 twin 0 ramp
vtwin twin 0 dc 0 ac 1

.control
set num_threads=1
save i(vsense) i(vtwin) v(RAMP) v(VREF) v(CMP)

* find the code that calibration reaches here, as psr does
op
let current_32 = i(vsense)
set current_32 = "$&current_32"
ac lin 1 1meg 1meg
let current_32 = $current_32
let capacitance = abs(imag(i(vtwin))) / (2 * pi * 1e6)
let target = capacitance * 0.6 / 2e-6
let code = floor(80 * target / current_32) - 48
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end
let remaining = code
let bit = floor(remaining / 32)
alterparam bit5 = $&bit
let remaining = remaining - 32 * bit
let bit = floor(remaining / 16)
alterparam bit4 = $&bit
let remaining = remaining - 16 * bit
let bit = floor(remaining / 8)
alterparam bit3 = $&bit
let remaining = remaining - 8 * bit
let bit = floor(remaining / 4)
alterparam bit2 = $&bit
let remaining = remaining - 4 * bit
let bit = floor(remaining / 2)
alterparam bit1 = $&bit
let remaining = remaining - 2 * bit
alterparam bit0 = $&remaining
set code = "$&code"
reset

* ramp with the comparator on it: crossing and delay
tran 1n 2.9u 0 1n
meas tran attached when v(RAMP)=0.6 rise=1
meas tran crossing when v(RAMP)=v(VREF) rise=1
meas tran decision when v(CMP)=half rise=1
let delay_ns = (decision - crossing) * 1e9
let slope_v_us = 0.6e-6 / (attached - release)
set delay_ns = "$&delay_ns"
set slope_v_us = "$&slope_v_us"
set attached = "$&attached"

* the same ramp with the comparator's link open
alterparam link = 1e12
reset
tran 1n 2.9u 0 1n
meas tran detached when v(RAMP)=0.6 rise=1
let attached = $attached
let crossing_pct = abs((attached - release) / (detached - release) - 1) * 100
set crossing_pct = "$&crossing_pct"

let delay_ns = $delay_ns
let crossing_pct = $crossing_pct
let slope_v_us = $slope_v_us
let cmp_code = $code
print delay_ns crossing_pct cmp_code slope_v_us
.endc

.end
