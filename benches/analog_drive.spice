* iref_analog held at a fixed code

.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param calibrate=0 reset=1

* code, calibration enable and ramp reset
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
vcal cal_source 0 {vdd*calibrate}
rcal cal_source CAL_EN 100
vreset reset_source 0 {vdd*reset}
rreset reset_source RAMP_RST 100
vvref vref_source 0 0.6
rvref vref_source VREF 1k

xdut VDD 0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN RAMP_RST VREF IOUT CMP iref_analog

* output load
vsense IOUT load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cload IOUT 0 50f
ccmp CMP 0 5f
