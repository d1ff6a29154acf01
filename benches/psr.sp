* iref output under a 20 MHz supply square wave

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice
.include analog_drive.spice

* supply with a 100 mV square wave after a quiet interval, centred on vdd
.param quiet_end=2u
* plot=1 writes the waveform for the datasheet
.param plot=0
.csparam plot={plot}

vsupply supply 0 {vdd}
vsquare square supply pulse(0 0.1 {quiet_end} 1n 1n 24n 50n)
vcentre centred square pulse(0 -0.05 {quiet_end} 1n 1n 10 20)
rsupply centred VDD 0.5

* ramp twin held open, for the capacitance at this corner
xtwin VDD 0 twin 0 ramp
vtwin twin 0 dc 0 ac 1

.control
save i(vsense) i(vtwin)

* find the code that calibration reaches here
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

* quiet average, then each half period
tran 0.5n 3u 0 0.5n
meas tran quiet avg i(vsense) from=1.5u to=2u
if plot > 0
  set wr_singlescale
  set wr_vecnames
  wrdata psr.dat i(vsense) v(VDD)
end
let shift_pct = 0
let index = 0
while index < 40
  let start = 2e-6 + index * 25e-9
  let stop = start + 25e-9
  meas tran half avg i(vsense) from=$&start to=$&stop
  let shift = abs(half / quiet - 1) * 100
  if shift > shift_pct
    let shift_pct = shift
  end
  let index = index + 1
end
let psr_code = $code
let quiet_ua = quiet * 1e6
print shift_pct psr_code quiet_ua
.endc

.end
