* iref analog section

.subckt iref_analog VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN RAMP_RST VREF IOUT CMP

* reference core, both loops closed here
x1 VDD VSS IDIFF BIAS BIAS PD4 PD4 iref_core

* trim mirror, IOUT and the ramp copy
x2 VDD VSS IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT RAMP trim_mirror

* calibration capacitor
x3 VDD VSS RAMP RAMP_RST ramp

* ramp comparator
x4 VDD VSS RAMP VREF CAL_EN BIAS CMP comparator

.ends iref_analog
