* loop filter leakage and passive values
.include corner.spice
.include circuits/loop_filter.spice

vdd vdd 0 {vdd}
ibias ib 0 10u
vctrl vctrl 0 dc 0.85 ac 1

* presets held low through 200 ohm
vp preset_drive 0 0
rp0 preset_drive preset0 200
rp1 preset_drive preset1 200
rp2 preset_drive preset2 200

xfilter vctrl preset0 preset1 preset2 ib vdd 0 loop_filter

.control
* leakage into vctrl with every preset low
foreach vc 0.6 0.85 1.1
  alter vctrl dc = $vc
  op
  let leak = -vctrl#branch * 1e12
  let current = -vdd#branch * 1e6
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
