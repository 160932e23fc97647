* charge pump currents against vctrl and code
.include corner.spice
.include circuits/charge_pump.spice

vdd vdd 0 {vdd}
* the bias block gives the pump 0.72 of its 10 uA unit
ibias ib 0 7.2u
vctrl vctrl 0 0.85

* static switch and code levels, changed by alter below
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0

xpump up upb dn dnb code0 code1 code2 ib vctrl vdd 0 charge_pump
.csparam supply={vdd}

.control
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alter vc0 dc = b0 * supply
  alter vc1 dc = b1 * supply
  alter vc2 dc = b2 * supply
  echo "progress: code $code"
  foreach vc 0.6 0.85 1.1
    alter vctrl dc = $vc
    alter vup dc = $&supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&supply
    op
    let iup = vctrl#branch * 1e6
    set iup_value = $&iup
    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = $&supply
    alter vdnb dc = 0
    op
    let idn = -vctrl#branch * 1e6
    let mis = 200 * ($iup_value - idn) / ($iup_value + idn)
    set tag = `echo $vc | tr -d .`
    echo "i_up_c{$code}_v{$tag}_ua = $iup_value"
    echo "i_dn_c{$code}_v{$tag}_ua = $&idn"
    echo "mismatch_c{$code}_v{$tag}_pct = $&mis"
  end
end

* supply current with both switches off at code 4
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $&supply
alter vctrl dc = 0.85
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
op
let isupply = -vdd#branch * 1e6
echo "supply_idle_c4_ua = $&isupply"
print v(xpump.dummy) v(vctrl) v(xpump.yu) v(xpump.yd) v(xpump.nbc) v(xpump.pbc) v(ib) v(xpump.nbn) v(xpump.tail) v(xpump.xu_base) v(xpump.xd_base)
.endc
.end
