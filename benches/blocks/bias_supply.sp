* bias outputs against supply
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
echo "progress: sweeping vdd from 1.71 to 1.89 V"
dc vdd 1.71 1.89 0.01
let cp = v.xl_cp.vsense#branch*1e6
let flt = v.xl_flt.vsense#branch*1e6
let tbuf = v.xl_tbuf.vsense#branch*1e6
let vco = v.xl_vco.vsense#branch*1e6
meas dc i_cp_171_ua find cp at=1.71
meas dc i_cp_189_ua find cp at=1.89
meas dc i_flt_171_ua find flt at=1.71
meas dc i_flt_189_ua find flt at=1.89
meas dc i_tbuf_171_ua find tbuf at=1.71
meas dc i_tbuf_189_ua find tbuf at=1.89
meas dc i_vco_171_ua find vco at=1.71
meas dc i_vco_189_ua find vco at=1.89
let line_pct = 100 * (i_tbuf_189_ua - i_tbuf_171_ua) / i_tbuf_171_ua
let ring_line_pct = 100 * (i_vco_189_ua - i_vco_171_ua) / i_vco_171_ua
let cp_line_pct = 100 * (i_cp_189_ua - i_cp_171_ua) / i_cp_171_ua
let flt_line_pct = 100 * (i_flt_189_ua - i_flt_171_ua) / i_flt_171_ua
print line_pct ring_line_pct cp_line_pct flt_line_pct
.endc
.end
