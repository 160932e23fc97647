* vco tuning curves loaded by cml2cmos
.include corner.spice
.include circuits/vco.spice
.include circuits/cml2cmos.spice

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

* ring and its real load
xvco vctrl band0 band1 band2 band3 vco_ib outp outn vdd 0 vco
xcml outp outn cml_ib clk vddc 0 cml2cmos
cclk clk 0 115f

* kick one ring node pair so the ring never waits at its balanced point
.ic v(xvco.n1p)={vdd} v(xvco.n1n)={vdd-0.8}
.options method=trap maxstep=20p

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

* sweep vctrl in six bands
echo "progress: tuning curves for bands 0 4 7 8 12 15"
foreach code 0 4 7 8 12 15
  let c = $code
  let b0 = (c - 2 * floor(c / 2)) * $vsup
  let b1 = (floor(c / 2) - 2 * floor(c / 4)) * $vsup
  let b2 = (floor(c / 4) - 2 * floor(c / 8)) * $vsup
  let b3 = floor(c / 8) * $vsup
  alter vband0 = b0
  alter vband1 = b1
  alter vband2 = b2
  alter vband3 = b3
  foreach vc 0.5 0.6 0.7 0.8 0.846 0.9 1.0 1.1 1.2
    alter vctrl = $vc
    tran 20p 32n
    let vd = v(outp) - v(outn)
    let period = 0
    meas tran period trig vd val=0 td=12n rise=1 targ vd val=0 td=12n rise=11
    let f = 0
    if period > 0
      let f = 10 / period / 1e6
    end
    echo "freq_band{$code}_vctrl{$vc}_mhz = $&f"
    destroy all
  end
end

* every band at vctrl 0.846
echo "progress: every band at vctrl 0.846"
alter vctrl = 0.846
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = (c - 2 * floor(c / 2)) * $vsup
  let b1 = (floor(c / 2) - 2 * floor(c / 4)) * $vsup
  let b2 = (floor(c / 4) - 2 * floor(c / 8)) * $vsup
  let b3 = floor(c / 8) * $vsup
  alter vband0 = b0
  alter vband1 = b1
  alter vband2 = b2
  alter vband3 = b3
  tran 20p 32n
  let vd = v(outp) - v(outn)
  let period = 0
  meas tran period trig vd val=0 td=12n rise=1 targ vd val=0 td=12n rise=11
  let f = 0
  if period > 0
    let f = 10 / period / 1e6
  end
  echo "freq_band{$code}_vctrl0.846_mhz = $&f"

  * swing, common mode and power of the ring
  let cm = (v(outp) + v(outn)) / 2
  meas tran high max v(outp) from=22n to=32n
  meas tran low min v(outp) from=22n to=32n
  meas tran common avg cm from=22n to=32n
  meas tran current avg vdd#branch from=22n to=32n
  let power = -current * $vsup * 1e3
  let swing = high - low
  echo "swing_band{$code}_v = $&swing"
  echo "common_mode_band{$code}_v = $&common"
  echo "power_band{$code}_mw = $&power"
  destroy all
end
.endc
.end
