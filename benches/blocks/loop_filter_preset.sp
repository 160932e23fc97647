* loop filter preset taps, path resistance and settling
.include corner.spice
.include circuits/bias.spice
.include circuits/loop_filter.spice

vdd vdd 0 {vdd}
vmeter vdd vdd_flt 0

* bias block, its other outputs on diode loads
.subckt load ib vdd
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias
xl_cp ib_cp vdd load
xl_vco ib_vco vdd load
xl_cml ib_cml vdd load
xl_tile ib_tile vdd load
xl_tbuf ib_tbuf vdd load
vflt ib_flt ib 0
itest 0 vctrl dc 0

* preset drivers through kit inverters
.subckt driver in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver
vp0 p0_in 0 {vdd}
vp1 p1_in 0 {vdd}
vp2 p2_in 0 {vdd}
xd0 p0_in preset0 vdd driver
xd1 p1_in preset1 vdd driver
xd2 p2_in preset2 vdd driver

xfilter vctrl preset0 preset1 preset2 ib vdd_flt 0 loop_filter

.options method=trap
.ic v(vctrl)=0 v(xfilter.zero)=0
.csparam supply={vdd}
.control
* tap voltages and path resistance, one preset at a time
foreach k 0 1 2
  alter vp0 dc = $&supply
  alter vp1 dc = $&supply
  alter vp2 dc = $&supply
  alter vp$k dc = 0
  echo "progress: preset$k on"
  alter itest dc = 0
  op
  set vzero = $&v(vctrl)
  let current = vmeter#branch * 1e6
  echo "preset{$k}_vctrl_v = $&v(vctrl)"
  echo "preset{$k}_supply_ua = $&current"
  if $k = 1
    echo "tap_low_v = $&v(xfilter.tap_low)"
    echo "tap_mid_v = $&v(xfilter.tap_mid)"
    echo "tap_high_v = $&v(xfilter.tap_high)"
    let ratio = v(xfilter.tap_mid) / supply
    echo "tap_mid_ratio = $&ratio"
    let ig = -vflt#branch * 1e6
    let offset_low = (v(xfilter.tap_mid) - v(xfilter.tap_low)) * 1e3
    let offset_high = (v(xfilter.tap_high) - v(xfilter.tap_mid)) * 1e3
    echo "ib_flt_ua = $&ig"
    echo "tap_offset_low_mv = $&offset_low"
    echo "tap_offset_high_mv = $&offset_high"
  end
  alter itest dc = 10u
  op
  let rpath = (v(vctrl) - $vzero) / 10u / 1e3
  echo "preset{$k}_path_kohm = $&rpath"
  set vshift = $&v(vctrl)
end
alter itest dc = 0

* switch resistance alone, from the tap to vctrl with 10 uA forced
foreach k 0 1 2
  alter vp0 dc = $&supply
  alter vp1 dc = $&supply
  alter vp2 dc = $&supply
  alter vp$k dc = 0
  alter itest dc = 10u
  op
  if $k = 0
    let rswitch = (v(vctrl) - v(xfilter.tap_low)) / 10u
  end
  if $k = 1
    let rswitch = (v(vctrl) - v(xfilter.tap_mid)) / 10u
  end
  if $k = 2
    let rswitch = (v(vctrl) - v(xfilter.tap_high)) / 10u
  end
  echo "switch{$k}_ohm = $&rswitch"
end
alter itest dc = 0

* settle from 0 V on each tap, the preset rising at 100 ns
* The transient starts from an operating point with vctrl and the series capacitor held at 0 V
* by .ic, so the bias block has settled, as it has by the time GAIN moves between taps.
foreach k 0 1 2
  alter vp0 pulse = [ $&supply $&supply 100n 100p 100p 1 2 ]
  alter vp1 pulse = [ $&supply $&supply 100n 100p 100p 1 2 ]
  alter vp2 pulse = [ $&supply $&supply 100n 100p 100p 1 2 ]
  alter vp$k pulse = [ $&supply 0 100n 100p 100p 1 2 ]
  echo "progress: settling transient, preset$k"
  tran 10n 20u
  if $k = 0
    let error = abs(v(vctrl) - v(xfilter.tap_low)) * 1e3
  end
  if $k = 1
    let error = abs(v(vctrl) - v(xfilter.tap_mid)) * 1e3
  end
  if $k = 2
    let error = abs(v(vctrl) - v(xfilter.tap_high)) * 1e3
  end
  meas tran t_cross when error=5 fall=last
  meas tran final_error_mv find error at=20u
  let settle_us = (t_cross - 100n) * 1e6
  echo "preset{$k}_settle_us = $&settle_us"
  echo "preset{$k}_final_error_mv = $&final_error_mv"
end
.endc
.end
