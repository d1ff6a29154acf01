* iref start-up of both sources from a supply ramp

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice

.param ramp_us=10
.param ramp_end={ramp_us*1u}
.param stop_time={ramp_us*1u+40u}

* supply ramp through 0.5 Ohm
vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply VDD 0.5

.include analog_drive.spice

* current sense copies of the two sources
* Each copies one unit of the source's own mirror, so it reads the source
* current without loading the loop.
vsense4 sense4 0 0.6
xsense4 sense4 xdut.x1.ng4 0 0 sky130_fd_pr__nfet_01v8 W=2.3 L=8.96 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.126 nrs=0.126
vsense5 sense5 0 1.0
xsense5 sense5 xdut.bias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.tran 20n {stop_time} 0 200n

.control
save i(vsense4) i(vsense5)
run
let stop = vecmax(time)
let ramp_end = stop - 40u

* last time each copy lies outside 1% of its final current
* A source that never left the zero-current state reads as 1000 us. Its sense
* unit then carries picoamperes, against 95 nA or more once it runs.
let last = length(time) - 1
let final4 = abs(i(vsense4)[$&last])
let final5 = abs(i(vsense5)[$&last])
let outside4 = abs(abs(i(vsense4)) / final4 - 1) gt 0.01
let outside5 = abs(abs(i(vsense5)) / final5 - 1) gt 0.01
let lntc4_us = (vecmax(time * outside4) - ramp_end) * 1e6
let lntc5_us = (vecmax(time * outside5) - ramp_end) * 1e6
if lntc4_us < 0
  let lntc4_us = 0
end
if lntc5_us < 0
  let lntc5_us = 0
end
if final4 < 1e-8
  let lntc4_us = 1000
end
if final5 < 1e-8
  let lntc5_us = 1000
end
let unit4_ua = final4 * 1e6
let unit5_ua = final5 * 1e6
print lntc4_us lntc5_us unit4_ua unit5_ua
.endc

.end
