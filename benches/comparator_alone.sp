* iref comparator alone: delay on a slow input ramp

.csparam half={vdd/2}

vsupply VDD 0 {vdd}

* BIAS from one lntc5 unit at its share of the line
* Each lntc5 unit on BIAS carries I2 / 10, so the diode takes 166 nA. With all
* of I2 (1.66 uA) in one unit the tail runs ten times fast, and the early trip
* that is built in makes the delay negative.
xbias BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ibias BIAS 0 166n

* INN held at 0.6 V, INP rising at 0.3 V/us through 0.6 V at 1 us
vinn inn_source 0 0.6
rinn inn_source INN 1k
vinp INP 0 pwl(0 0.3 2u 0.9)
vcal CAL_EN 0 {vdd}

xdut VDD 0 INP INN CAL_EN BIAS CMP comparator
ccmp CMP 0 5f

.control
set num_threads=1
save v(INP) v(INN) v(CMP)

* run past the crossing with a 1 ns step
tran 1n 1.3u 0 1n
meas tran crossing when v(INP)=v(INN) rise=1
meas tran decision when v(CMP)=half rise=1
let delay_ns = (decision - crossing) * 1e9
print delay_ns
.endc

.end
