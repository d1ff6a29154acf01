* iref power-up calibration

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice
.include ../spice/iref_top.spice

.param period=1u
.param ramp_end=10u
.param reset_release=12u
.param stop_time=145u

* plot=1 writes the calibration waveforms for the datasheet
.param plot=0
.csparam plot={plot}

* supply, 10 us ramp through 0.5 Ohm
vsupply supply 0 pwl(0 0 {ramp_end} {vdd})
rsupply supply VDD 0.5

* 1 MHz clock, reset and reference through their source impedances
vclock clock_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source CLK 100
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rreset reset_source RST_N 100
vvref vref_source 0 0.6
rvref vref_source VREF 1k

xdut VDD 0 CLK RST_N VREF IOUT DONE iref_top

* output load
vsense IOUT load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cload IOUT 0 50f
cdone DONE 0 5f

* ramp twin held open, charged for two periods once the supply is up
xtwin VDD 0 twin 0 ramp
icharge 0 twin pwl(0 0 20u 0 20.001u 5u 22.001u 5u 22.002u 0)

.control
save v(DONE) v(twin) i(vsense) i(vsupply) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
if plot > 0
  save v(xdut.x1.ramp) v(CLK) v(RST_N)
end
tran 10n 145u 0 20n
if plot > 0
  set wr_singlescale
  set wr_vecnames
  wrdata powerup.dat v(xdut.x1.ramp) v(DONE) v(RST_N) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vsense)
end
meas tran twin_start find v(twin) at=19.9u
meas tran twin_end find v(twin) at=22.5u
let capacitance = 5e-6 * 2e-6 / (twin_end - twin_start)
let target = capacitance * 0.6 / 2e-6
meas tran done_time when v(DONE)=0.9 rise=1

* settling after DONE: last time outside 0.1% of the value 55 to 60 us later
let reference_start = done_time + 55u
let reference_end = done_time + 60u
meas tran iout_reference avg i(vsense) from=$&reference_start to=$&reference_end
let outside = (abs(i(vsense) / iout_reference - 1) gt 1e-3) * (time gt done_time) * (time lt reference_start)
let settle_us = (vecmax(time * outside) - done_time) * 1e6
if settle_us < 0
  let settle_us = 0
end

* average only once settled
let window_start = done_time + settle_us * 1e-6
let window_end = window_start + 10u
meas tran iout_avg avg i(vsense) from=$&window_start to=$&window_end
meas tran supply_avg avg i(vsupply) from=$&window_start to=$&window_end
let error_pct = abs(iout_avg / target - 1) * 100
let done_cycles = done_time / 1u
let idd_ua = -supply_avg * 1e6
let iout_ua = iout_avg * 1e6
let cap_pf = capacitance * 1e12
meas tran bit5 find v(xdut.code5) at=$&window_start
meas tran bit4 find v(xdut.code4) at=$&window_start
meas tran bit3 find v(xdut.code3) at=$&window_start
meas tran bit2 find v(xdut.code2) at=$&window_start
meas tran bit1 find v(xdut.code1) at=$&window_start
meas tran bit0 find v(xdut.code0) at=$&window_start
let code = 32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
print error_pct done_cycles idd_ua iout_ua cap_pf code settle_us
.endc

.end
