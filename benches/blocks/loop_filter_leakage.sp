* loop filter leakage and passive values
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
vctrl vctrl 0 dc 0.85 ac 1

* presets held low through 200 ohm
vp preset_drive 0 0
rp0 preset_drive preset0 200
rp1 preset_drive preset1 200
rp2 preset_drive preset2 200

xfilter vctrl preset0 preset1 preset2 ib vdd_flt 0 loop_filter

.control
* leakage into vctrl with every preset low
foreach vc 0.6 0.85 1.1
  alter vctrl dc = $vc
  op
  let leak = -vctrl#branch * 1e12
  let current = vmeter#branch * 1e6
  set tag = `echo $vc | tr -d .`
  echo "leak_v{$tag}_pa = $&leak"
  echo "supply_v{$tag}_ua = $&current"
end

* filter values from the vctrl admittance
echo "progress: ac"
alter vctrl dc = 0.85
ac dec 10 1k 1g
let y = -vctrl#branch
let c = imag(y) / (2 * pi * frequency) * 1e12
let c2 = c
meas ac ctotal_pf find c at=1k
let r = 1 / real(y) / 1e3
meas ac c2_pf find c2 at=1g
meas ac r_kohm find r at=1g
.endc
.end
