* trim mirror alone: IOUT over the 64 codes

* plot=1 writes the transfer for the datasheet
.param plot=0
.csparam plot={plot}

vsupply VDD 0 {vdd}
x1 VDD 0 IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT IRAMP trim_mirror

* core output as an ideal sink, ramp copy on and held at 0.6 V
iidiff IDIFF 0 1.4u
vcal CAL_EN 0 {vdd}
vramp IRAMP 0 0.6
vsense IOUT load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

vcode5 CODE5 0 0
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0

.control
save i(vsense) i(vramp) VDD
op
let high = v(VDD)
set high = "$&high"
set currents = ""

* step the codes, one operating point each
* Vectors live in the plot of one op, so the loop counts in variables.
set code = 0
repeat 64
  foreach bit 5 4 3 2 1 0
    let level = floor($code / 2^$bit) % 2 * $high
    alter vcode$bit dc = $&level
  end
  op
  let current = i(vsense)
  set currents = "$currents $&current"
  if $code = 32
    let ramp = i(vramp)
    set ramp_32 = "$&ramp"
    set iout_32 = "$&current"
  end
  echo "code $code: $&current A"
  let next = $code + 1
  set code = "$&next"
end

* judge the steps against the end-point line, in a plot scaled by the code
setplot new
compose iout values $currents
let code = vector(64)
setscale code
let lsb = (iout[63] - iout[0]) / 63
let steps = iout[1,63] - iout[0,62]
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let line = iout[0] + lsb * vector(64)
let inl_lsb = vecmax(abs(iout - line)) / lsb
let monotonic = vecmin(steps) gt 0
let iout_32_ua = $iout_32 * 1e6
let tracking_pct = ($ramp_32 / $iout_32 - 1) * 100
if plot > 0
  let iout_ua = iout * 1e6
  set wr_singlescale
  set wr_vecnames
  wrdata trim.dat iout_ua
end
print dnl_lsb inl_lsb monotonic iout_32_ua tracking_pct
.endc

.end
