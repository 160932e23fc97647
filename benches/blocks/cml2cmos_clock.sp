* cml2cmos driven by the vco near 960 MHz
.include corner.spice
.include circuits/cml2cmos.spice
.include circuits/vco.spice

* supplies and bias
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ivco_ib vco_ib 0 10u
icml_ib cml_ib 0 10u

* controls
vctrl vctrl 0 0.846
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0

* ring source, converter and its load (divider, tile and route)
xvco vctrl band0 band1 band2 band3 band4 vco_ib outp outn vdd 0 vco
xcml outp outn cml_ib clk vddc 0 cml2cmos
cclk clk 0 115f

* kick the first stage outputs
.ic v(xvco.n1p)={vdd} v(xvco.n1n)={vdd-0.8}
.options method=trap maxstep=20p

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

* step the band down from 0 until the ring runs below 960 MHz
echo "progress: band search at vctrl 0.846"
let code = 0
let best = 0
let error_best = 1e12
while code < 32
  let b0 = (code - 2 * floor(code / 2)) * $vsup
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * $vsup
  let b2 = (floor(code / 4) - 2 * floor(code / 8)) * $vsup
  let b3 = (floor(code / 8) - 2 * floor(code / 16)) * $vsup
  let b4 = floor(code / 16) * $vsup
  alter vband0 = b0
  alter vband1 = b1
  alter vband2 = b2
  alter vband3 = b3
  alter vband4 = b4
  tran 20p 24n
  let vd = v(outp) - v(outn)
  let period = 0
  meas tran period trig vd val=0 td=12n rise=1 targ vd val=0 td=12n rise=9
  let f = 0
  if period > 0
    let f = 8 / period / 1e6
  end
  echo "progress: band $&code runs at $&f MHz"
  let error = abs(f - 960)
  if error < error_best
    let best = code
    let error_best = error
  end
  if f < 960
    break
  end
  let code = code + 1
end
set code = "$&best"
destroy all

* measure the converter on the chosen band
let code = $code
let b0 = (code - 2 * floor(code / 2)) * $vsup
let b1 = (floor(code / 2) - 2 * floor(code / 4)) * $vsup
let b2 = (floor(code / 4) - 2 * floor(code / 8)) * $vsup
let b3 = (floor(code / 8) - 2 * floor(code / 16)) * $vsup
let b4 = floor(code / 16) * $vsup
alter vband0 = b0
alter vband1 = b1
alter vband2 = b2
alter vband3 = b3
alter vband4 = b4

* trim vctrl onto 960 MHz, a Newton step from 270 MHz/V and then two secant steps
let vc_old = 0.846
let f_old = 0
let vc = 0.846
let slope = 270e6
let step = 0
while step < 3
  alter vctrl = vc
  tran 20p 24n
  let vd = v(outp) - v(outn)
  let period = 0
  meas tran period trig vd val=0 td=12n rise=1 targ vd val=0 td=12n rise=9
  let f = 8 / period
  echo "progress: vctrl $&vc gives $&f Hz"
  if step > 0
    let slope = (f - f_old) / (vc - vc_old)
  end
  let vc_old = vc
  let f_old = f
  let vc = vc + (960e6 - f) / slope
  if vc > 1.2
    let vc = 1.2
  end
  if vc < 0.5
    let vc = 0.5
  end
  let step = step + 1
  destroy all
end
alter vctrl = vc
echo "vctrl = $&vc"

echo "progress: converter on band $code"
tran 10p 40n
let mid = 0.5 * $vsup
let lo = 0.2 * $vsup
let hi = 0.8 * $vsup
let ten_periods = 0
let rise = 0
let fall = 0
let current = 0
meas tran ten_periods trig v(clk) val=mid td=20n rise=1 targ v(clk) val=mid td=20n rise=11
meas tran start when v(clk)=mid td=20n rise=1
let finish = start + ten_periods
let half = start + ten_periods / 20
set tstart = "$&start"
set thalf = "$&half"

* duty over ten whole periods, edges and supply power
let high = v(clk) gt mid
meas tran fraction avg high from=start to=finish
meas tran rise trig v(clk) val=lo td=$thalf rise=1 targ v(clk) val=hi td=$thalf rise=1
meas tran fall trig v(clk) val=hi td=$tstart fall=1 targ v(clk) val=lo td=$tstart fall=1
meas tran current avg vddc#branch from=start to=finish
let clock_mhz = 10 / ten_periods / 1e6
let duty = fraction * 100
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
let power = -current * $vsup * 1e3
echo "band = $code"
echo "clock_mhz = $&clock_mhz"
echo "duty_pct = $&duty"
echo "rise_20_80_ps = $&rise_ps"
echo "fall_80_20_ps = $&fall_ps"
echo "power_mw = $&power"
.endc
.end
