* iref output against supply at code 32

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice

* supply through 0.5 Ohm
* plot=1 writes the curve for the datasheet
.param plot=0
.csparam plot={plot}

vsupply supply 0 {vdd}
rsupply supply VDD 0.5

.include analog_drive.spice

.control
save i(vsense)
dc vsupply 1.62 1.98 0.01
meas dc current_nominal find i(vsense) at=1.8
let variation_pct = (vecmax(i(vsense)) - vecmin(i(vsense))) / current_nominal * 100
let nominal_ua = current_nominal * 1e6

if plot > 0
  set wr_singlescale
  set wr_vecnames
  wrdata supply.dat i(vsense)
end
print variation_pct nominal_ua
.endc

.end
