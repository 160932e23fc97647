* bias outputs against temperature
.include corner.spice
.include circuits/bias.spice

vdd vdd 0 {vdd}

* consumer diodes with ammeters
.subckt load ib vdd
vsense vdd top 0
xdiode ib ib top vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias
xl_cp ib_cp vdd load
xl_flt ib_flt vdd load
xl_vco ib_vco vdd load
xl_cml ib_cml vdd load
xl_tile ib_tile vdd load
xl_tbuf ib_tbuf vdd load

.control
echo "progress: sweeping the temperature from -40 to 125 C at the corner's supply"
dc temp -40 125 5
let cp = v.xl_cp.vsense#branch*1e6
let flt = v.xl_flt.vsense#branch*1e6
let vco = v.xl_vco.vsense#branch*1e6
let tbuf = v.xl_tbuf.vsense#branch*1e6
meas dc i_cp_cold_ua find cp at=-40
meas dc i_cp_room_ua find cp at=25
meas dc i_cp_hot_ua find cp at=125
meas dc i_flt_cold_ua find flt at=-40
meas dc i_flt_room_ua find flt at=25
meas dc i_flt_hot_ua find flt at=125
meas dc i_vco_cold_ua find vco at=-40
meas dc i_vco_room_ua find vco at=25
meas dc i_vco_hot_ua find vco at=125
meas dc i_tbuf_cold_ua find tbuf at=-40
meas dc i_tbuf_room_ua find tbuf at=25
meas dc i_tbuf_hot_ua find tbuf at=125

* average coefficients over the range, in %/K of the 25 C value
let core_tc_pct = 100 * (i_tbuf_hot_ua - i_tbuf_cold_ua) / (165 * i_tbuf_room_ua)
let ring_tc_pct = 100 * (i_vco_hot_ua - i_vco_cold_ua) / (165 * i_vco_room_ua)
let cp_tc_pct = 100 * (i_cp_hot_ua - i_cp_cold_ua) / (165 * i_cp_room_ua)
let flt_tc_pct = 100 * (i_flt_hot_ua - i_flt_cold_ua) / (165 * i_flt_room_ua)
print core_tc_pct ring_tc_pct cp_tc_pct flt_tc_pct

* pump reference at both supply ends
foreach supply 1.71 1.89
  alter vdd dc = $supply
  set tag = `echo $supply | tr -d .`
  echo "progress: sweeping the temperature at $supply V"
  dc temp -40 125 5
  let cp = v.xl_cp.vsense#branch*1e6
  meas dc i_cp_v{$tag}_cold_ua find cp at=-40
  meas dc i_cp_v{$tag}_hot_ua find cp at=125
end
.endc
.end
