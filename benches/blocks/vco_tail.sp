* vco tail headroom at the balanced point
.include corner.spice
.include circuits/vco.spice
.include circuits/bias.spice

* supplies and bias
vdd vdd 0 {vdd}
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias

* controls
vctrl vctrl 0 0.6
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0

* ring alone, loaded by its own wiring
xvco vctrl band0 band1 band2 band3 band4 ib_vco outp outn vdd 0 vco

* kick one ring node so the ring never waits at its balanced point
.ic v(xvco.n1p)=0.2
.options method=trap
.save v(vdd) v(outp) v(outn) v(xvco.xstage1.tail) @m.xvco.xstage1.xtail.msky130_fd_pr__nfet_01v8[vdsat]

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

* stage 1's inputs cross when outp meets outn; its tail must stay above Vdsat there
echo "progress: bands 0, 8, 16 and 31 at 0.60 and 1.10 V"
let worst = 1
foreach code 0 8 16 31
  foreach control 0.6 1.1
    let c = $code
    alter vband0 = (c - 2 * floor(c / 2)) * $vsup
    alter vband1 = (floor(c / 2) - 2 * floor(c / 4)) * $vsup
    alter vband2 = (floor(c / 4) - 2 * floor(c / 8)) * $vsup
    alter vband3 = (floor(c / 8) - 2 * floor(c / 16)) * $vsup
    alter vband4 = floor(c / 16) * $vsup
    alter vctrl = $control
    tran 10p 30n
    let vd = v(outp) - v(outn)
    let tail = v(xvco.xstage1.tail)
    let vdsat = @m.xvco.xstage1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran crossing when vd=0 td=20n rise=1
    meas tran tail_v find tail at=crossing
    meas tran vdsat_v find vdsat at=crossing
    let margin = (tail_v - vdsat_v) * 1e3
    echo "tail_band{$code}_{$control}v_mv = $&margin"
    if margin < worst * 1e3
      let worst = margin / 1e3
    end
  end
end
let worst_mv = worst * 1e3
echo "tail_margin_mv = $&worst_mv"
.endc
.end
