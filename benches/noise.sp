* iref output current noise at code 32

.include ../spice/iref_core.spice
.include ../spice/iref_analog.spice

* supply through 0.5 Ohm
vsupply supply 0 dc {vdd} ac 1
rsupply supply VDD 0.5

.include analog_drive.spice

* output current as a voltage, 1 V per A
hsense current 0 vsense 1

.control
set num_threads=1
option sparse
op
let iout = i(vsense)
set iout = "$&iout"

* in-band rms, 0.5 to 150 Hz
noise v(current) vsupply dec 20 0.5 150 1
setplot noise2
let rms_band_ppm = onoise_total / $iout * 1e6
set band = "$&rms_band_ppm"
print all > contributors.txt

* density and wide-band rms, 1 Hz to 100 kHz, with the contributors
noise v(current) vsupply dec 20 1 100k
setplot noise4
let rms_wide_ppm = onoise_total / $iout * 1e6
set wide = "$&rms_wide_ppm"
setplot noise3
let density_1hz_pa = onoise_spectrum[0] * 1e12
let density_10hz_pa = onoise_spectrum[20] * 1e12
let density_100hz_pa = onoise_spectrum[40] * 1e12
let density_1khz_pa = onoise_spectrum[60] * 1e12
let density_10khz_pa = onoise_spectrum[80] * 1e12
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
let iout_ua = $iout * 1e6
let rms_band_ppm = $band
let rms_wide_ppm = $wide
print rms_band_ppm rms_wide_ppm density_1hz_pa density_10hz_pa density_100hz_pa density_1khz_pa density_10khz_pa iout_ua
.endc

.end
