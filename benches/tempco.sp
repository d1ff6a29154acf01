* iref temperature drift at fixed codes

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice

* supply through 0.5 Ohm
* plot=1 writes the code 32 curve for the datasheet
.param plot=0
.csparam plot={plot}

vsupply supply 0 {vdd}
rsupply supply VDD 0.5

.include analog_drive.spice

.control
save i(vsense)

* code 0
alterparam bit5=0
reset
dc temp -20 85 1
meas dc current_0 find i(vsense) at=27
let drift = vecmax(abs(i(vsense) / current_0 - 1)) * 100
set drift_0 = "$&drift"

* code 63
alterparam bit5=1
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
dc temp -20 85 1
meas dc current_63 find i(vsense) at=27
let drift = vecmax(abs(i(vsense) / current_63 - 1)) * 100
set drift_63 = "$&drift"

* code 32
alterparam bit4=0
alterparam bit3=0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
dc temp -20 85 1
meas dc current_32 find i(vsense) at=27
let drift_32_pct = vecmax(abs(i(vsense) / current_32 - 1)) * 100
if plot > 0
  set wr_singlescale
  set wr_vecnames
  wrdata tempco.dat i(vsense)
end

* worst of the three codes
let drift_0_pct = $drift_0
let drift_63_pct = $drift_63
let variation_pct = drift_32_pct
if drift_0_pct > variation_pct
  let variation_pct = drift_0_pct
end
if drift_63_pct > variation_pct
  let variation_pct = drift_63_pct
end
let untrimmed_ua = current_32 * 1e6
print variation_pct untrimmed_ua drift_0_pct drift_32_pct drift_63_pct
.endc

.end
