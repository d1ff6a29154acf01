* iref ramp comparator: input-referred offset

.include ../spice/iref_core.spice

* the code is the ramp's alone, and the ramp is off the comparator here
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.csparam half={vdd/2}

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* code, enable on, ramp held in reset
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
vreset reset_source 0 {vdd}
rreset reset_source RAMP_RST 100
vvref vref_source 0 0.6
rvref vref_source VREF 1k

* the blocks of iref_analog, with the comparator input off the ramp
x1 VDD 0 IDIFF BIAS BIAS PD4 PD4 iref_core
x2 VDD 0 IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT RAMP trim_mirror
x3 VDD 0 RAMP RAMP_RST ramp
xdut VDD 0 INP VREF CAL_EN BIAS CMP comparator
ccmp CMP 0 5f

* The input is held where CMP sits at half the supply, by a loop of gain 10
* around the comparator. With the comparator's own DC gain A above 1000, the
* input then stands within offset / (10 A) of the trip point, so one
* operating point gives the offset.
bhold hold 0 v = 0.6 + 10 * ({vdd / 2} - v(CMP))
rhold hold INP 1m

* output load
vsense IOUT load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
op
let offset_mv = (v(INP) - 0.6) * 1e3
let residual_mv = (v(CMP) - half) * 1e3
print offset_mv residual_mv
.endc

.end
