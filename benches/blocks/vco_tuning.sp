* vco tuning loaded as in the loop
.include corner.spice
.include circuits/vco.spice
.include circuits/cml2cmos.spice
.include circuits/fb_divider.spice
.include circuits/bias.spice

* supplies and bias
vdd vdd 0 {vdd}
vring vring 0 {vdd}
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias

* controls
vctrl vctrl 0 {0.47*vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0

* ring, buffer and feedback divider
xvco vctrl band0 band1 band2 band3 band4 ib_vco outp outn vring 0 vco
xcml outp outn ib_cml clk vdd 0 cml2cmos
xdiv clk fb vdd 0 fb_divider
croute clk 0 115f

* kick one ring node so the ring never waits at its balanced point
.ic v(xvco.n1p)=0.2
.options method=trap maxstep=20p

.control
op
let supply = v(vdd)
let tap = 0.47 * supply
set vsup = "$&supply"
set vtap = "$&tap"
destroy all

* measure every band at the middle tap
echo "progress: 32 bands at the middle tap, $vtap V"
set freqs = ( )
set chosen = 0
let nearest = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  alter vband0 = (c - 2 * floor(c / 2)) * $vsup
  alter vband1 = (floor(c / 2) - 2 * floor(c / 4)) * $vsup
  alter vband2 = (floor(c / 4) - 2 * floor(c / 8)) * $vsup
  alter vband3 = (floor(c / 8) - 2 * floor(c / 16)) * $vsup
  alter vband4 = floor(c / 16) * $vsup
  alter vctrl = $vtap
  tran 20p 40n
  let vd = v(outp) - v(outn)
  let period = 0
  meas tran period trig vd val=0 td=15n rise=1 targ vd val=0 td=15n rise=11
  meas tran current avg vring#branch from=15n to=40n
  let f = 0
  if period > 0
    let f = 10 / period / 1e6
  end
  let power = -current * $vsup * 1e3
  echo "freq_band{$code}_mhz = $&f"
  echo "power_band{$code}_mw = $&power"
  set freqs = ( $freqs "$&f" )
  let miss = abs(f - 960)
  if miss < nearest
    let nearest = miss
    set chosen = $code
  end
  destroy all
end

* find the largest step between neighbouring bands
let step_max = 0
let previous = 0
foreach fv $freqs
  if previous > 0 and $fv > 0
    let step = previous / $fv - 1
    if step > step_max
      let step_max = step
    end
  end
  let previous = $fv
end
let step_pct = step_max * 100
echo "band_chosen = $chosen"
echo "step_max_pct = $&step_pct"

* measure the gain of the chosen band 0.1 V either side of the tap
echo "progress: gain of band $chosen"
let c = $chosen
alter vband0 = (c - 2 * floor(c / 2)) * $vsup
alter vband1 = (floor(c / 2) - 2 * floor(c / 4)) * $vsup
alter vband2 = (floor(c / 4) - 2 * floor(c / 8)) * $vsup
alter vband3 = (floor(c / 8) - 2 * floor(c / 16)) * $vsup
alter vband4 = floor(c / 16) * $vsup
set ends = ( )
foreach offset -0.1 0.1
  let vc = $vtap + $offset
  alter vctrl = vc
  tran 20p 40n
  let vd = v(outp) - v(outn)
  let period = 0
  meas tran period trig vd val=0 td=15n rise=1 targ vd val=0 td=15n rise=11
  let f = 0
  if period > 0
    let f = 10 / period / 1e6
  end
  echo "freq_chosen_vctrl{$&vc}_mhz = $&f"
  set ends = ( $ends "$&f" )
  destroy all
end
let gain = ($ends[2] - $ends[1]) / 0.2
echo "gain_mhz_per_v = $&gain"

* find the locked control voltage in two secant steps from the tap
let c = $chosen + 1
let f_tap = $freqs[$&c]
if abs(f_tap - 960) > 48
  echo "progress: no band within 5% of 960 MHz, no locked control voltage"
  echo "vctrl_locked_v = -1"
else
  let v_now = $vtap
  let f_now = f_tap
  let slope = gain
  foreach attempt 1 2
    let v_next = v_now + (960 - f_now) / slope
    alter vctrl = v_next
    tran 20p 40n
    let vd = v(outp) - v(outn)
    let period = 0
    meas tran period trig vd val=0 td=15n rise=1 targ vd val=0 td=15n rise=11
    let f_next = 0
    if period > 0
      let f_next = 10 / period / 1e6
    end
    echo "progress: vctrl $&v_next V gives $&f_next MHz"
    if abs(v_next - v_now) > 1e-3
      let slope = (f_next - f_now) / (v_next - v_now)
    end
    let v_now = v_next
    let f_now = f_next
    destroy all
  end
  let v_lock = v_now + (960 - f_now) / slope
  echo "vctrl_locked_v = $&v_lock"
  echo "freq_last_mhz = $&f_now"
end
.endc
.end
