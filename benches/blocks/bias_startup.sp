* bias start-up from a supply ramp
.include corner.spice
.include circuits/bias.spice

* supply ramp 0 to vdd in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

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

.options method=trap
.tran 2n 3u uic

.control
run
echo "progress: ramp done, reading currents at 3 us"
let cp = v.xl_cp.vsense#branch*1e6
let flt = v.xl_flt.vsense#branch*1e6
let vco = v.xl_vco.vsense#branch*1e6
let cml = v.xl_cml.vsense#branch*1e6
let tile = v.xl_tile.vsense#branch*1e6
let tbuf = v.xl_tbuf.vsense#branch*1e6
let supply = -vdd#branch*1e6
meas tran i_cp_ua find cp at=3u
meas tran i_flt_ua find flt at=3u
meas tran i_vco_ua find vco at=3u
meas tran i_cml_ua find cml at=3u
meas tran i_tile_ua find tile at=3u
meas tran i_tbuf_ua find tbuf at=3u
meas tran supply_ua find supply at=3u
let power_mw = supply_ua * 1e-3 * vdd[length(vdd)-1]
print power_mw

* core start-up, to 90% of the final unit current
let target = 0.9 * i_tbuf_ua
meas tran t_start when tbuf=target rise=1
let t_start_us = t_start * 1e6
print t_start_us

* ring current start-up, and no ringing once settled
let ring_target = 0.9 * i_vco_ua
meas tran t_ring when vco=ring_target rise=1
let t_ring_us = t_ring * 1e6
print t_ring_us
let cp_target = 0.9 * i_cp_ua
meas tran t_cp when cp=cp_target rise=1
let t_cp_us = t_cp * 1e6
let flt_target = 0.9 * i_flt_ua
meas tran t_flt when flt=flt_target rise=1
let t_flt_us = t_flt * 1e6
print t_cp_us t_flt_us
meas tran ring_low min vco from=2.5u to=3u
meas tran ring_high max vco from=2.5u to=3u
let ring_ripple_ua = ring_high - ring_low
print ring_ripple_ua
.endc
.end
