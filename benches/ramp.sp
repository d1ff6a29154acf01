* iref ramp reset switch: pedestal and off leakage

.param ramp_current=5.01u

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply VDD 0.5

* switch on, carrying the ramp current
vreset_on on_source 0 {vdd}
rreset_on on_source RESET_ON 100
x1 VDD 0 RAMP_ON RESET_ON ramp
iramp VDD RAMP_ON {ramp_current}

* switch off, ramp held at the comparator threshold
vreset_off off_source 0 0
rreset_off off_source RESET_OFF 100
x2 VDD 0 RAMP_OFF RESET_OFF ramp
vhold RAMP_OFF 0 dc 0.6 ac 1

.control
save v(RAMP_ON) i(vhold)

* capacitance at this corner, from the held ramp
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vhold))) / (2 * pi * 1e6)
set capacitance = "$&capacitance"

* pedestal with the current that charges it by 0.3 V/us
let current = capacitance * 0.3e6
set current = "$&current"
alterparam ramp_current = $current
reset
op
let capacitance = $capacitance
let current = $current
let pedestal_pct = v(RAMP_ON) / 0.6 * 100
let leakage_na = abs(i(vhold)) * 1e9
let cap_pf = capacitance * 1e12
let ron_ohm = v(RAMP_ON) / current
print pedestal_pct leakage_na cap_pf ron_ohm
.endc

.end
