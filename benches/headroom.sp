* iref saturation margins with the ramp at the comparator threshold

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

.include analog_drive.spice
.param calibrate=1 reset=0

* ramp held at 0.6 V, so the comparator input pair sits at its trip point
vhold xdut.ramp 0 0.6

.control
op
show m : vds vdsat vgs vth id
.endc

.end
