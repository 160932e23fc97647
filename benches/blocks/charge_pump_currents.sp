* charge pump currents against vctrl and code
.include corner.spice
.include circuits/bias.spice
.include circuits/charge_pump.spice

vdd vdd 0 {vdd}
vmeter vdd vdd_cp 0
vctrl vctrl 0 0.85

* bias block, its other outputs on diode loads
.subckt load ib vdd
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd 0 bias
xl_flt ib_flt vdd load
xl_vco ib_vco vdd load
xl_cml ib_cml vdd load
xl_tile ib_tile vdd load
xl_tbuf ib_tbuf vdd load

* pump reference
* rsel joins ib_cp to the pump for the corner's own ring current. For the ends of the range it
* opens, and the bench source alone sets ib.
rsel ib_cp ib 1m
ibias ib 0 0

* static switch and code levels, changed by alter below
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0

xpump up upb dn dnb code0 code1 code2 ib vctrl vdd_cp 0 charge_pump
.csparam corner_supply={vdd}

.control
shell rm -f figures.txt

* reference cases
* bias is the corner's own ring current. bias_temperature.sp puts the range's ends at 6.40 uA
* (ff, high passives, 125 C) and 12.51 uA (ss, low passives, -40 C) into diode loads, and the
* pump's own input takes about 2% more, so the bench source runs 6.4 and 12.8 uA at both
* supplies on the corner's devices and temperature.
foreach case 0 1 2 3 4
  if $case = 0
    set name = bias
    set supply = $&corner_supply
    set iref = 0
  end
  if $case = 1
    set name = low171
    set supply = 1.71
    set iref = 6.4e-6
  end
  if $case = 2
    set name = low189
    set supply = 1.89
    set iref = 6.4e-6
  end
  if $case = 3
    set name = high171
    set supply = 1.71
    set iref = 12.8e-6
  end
  if $case = 4
    set name = high189
    set supply = 1.89
    set iref = 12.8e-6
  end
  if $case = 0
    alter rsel resistance = 1e-3
  else
    alter rsel resistance = 1e12
  end
  alter ibias dc = $iref
  alter vdd dc = $supply
  echo "progress: reference $name at $supply V"
  op
  let iref_ua = -@rsel[i] * 1e6
  if $case > 0
    let iref_ua = $iref * 1e6
  end
  echo "iref_{$name}_ua = $&iref_ua" >> figures.txt

  foreach code 0 1 2 3 4 5 6 7
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4)
    alter vc0 dc = b0 * $supply
    alter vc1 dc = b1 * $supply
    alter vc2 dc = b2 * $supply
    set worst = 0
    set worst_v = 0
    set up_src = 10
    set up_casc = 10
    set dn_src = 10
    set dn_casc = 10
    foreach vc 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
      alter vctrl dc = $vc

      * up side on
      alter vup dc = $supply
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $supply
      op
      let iup = vctrl#branch * 1e6
      set iup_value = $&iup
      let src = v(vdd) - v(xpump.xu_base) - abs(@m.xpump.xp_up_base.msky130_fd_pr__pfet_01v8[vdsat])
      let casc = v(xpump.xu_base) - v(xpump.yu) - abs(@m.xpump.xp_upc_base.msky130_fd_pr__pfet_01v8[vdsat])
      if src < $up_src
        set up_src = $&src
      end
      if casc < $up_casc
        set up_casc = $&casc
      end

      * down side on
      alter vup dc = 0
      alter vupb dc = $supply
      alter vdn dc = $supply
      alter vdnb dc = 0
      op
      let idn = -vctrl#branch * 1e6
      let src = v(xpump.xd_base) - abs(@m.xpump.xn_dn_base.msky130_fd_pr__nfet_01v8[vdsat])
      let casc = v(xpump.yd) - v(xpump.xd_base) - abs(@m.xpump.xn_dnc_base.msky130_fd_pr__nfet_01v8[vdsat])
      if src < $dn_src
        set dn_src = $&src
      end
      if casc < $dn_casc
        set dn_casc = $&casc
      end

      let mis = 200 * ($iup_value - idn) / ($iup_value + idn)
      if abs(mis) > abs($worst)
        set worst = $&mis
        set worst_v = $vc
      end
      let vmv = $vc * 1000
      set tag = $&vmv
      if vmv = 600 | vmv = 850 | vmv = 1100
        echo "i_up_{$name}_c{$code}_v{$tag}_ua = $iup_value" >> figures.txt
        echo "i_dn_{$name}_c{$code}_v{$tag}_ua = $&idn" >> figures.txt
      end
      echo "mismatch_{$name}_c{$code}_v{$tag}_pct = $&mis" >> figures.txt
    end
    let up_src_mv = $up_src * 1e3
    let up_casc_mv = $up_casc * 1e3
    let dn_src_mv = $dn_src * 1e3
    let dn_casc_mv = $dn_casc * 1e3
    echo "mismatch_worst_{$name}_c{$code}_pct = $worst" >> figures.txt
    echo "mismatch_worst_{$name}_c{$code}_vctrl_v = $worst_v" >> figures.txt
    echo "up_source_margin_{$name}_c{$code}_mv = $&up_src_mv" >> figures.txt
    echo "up_cascode_margin_{$name}_c{$code}_mv = $&up_casc_mv" >> figures.txt
    echo "dn_source_margin_{$name}_c{$code}_mv = $&dn_src_mv" >> figures.txt
    echo "dn_cascode_margin_{$name}_c{$code}_mv = $&dn_casc_mv" >> figures.txt
  end
end

* pump supply current with both switches off at code 4, corner reference
set supply = $&corner_supply
alter vdd dc = $supply
alter rsel resistance = 1e-3
alter ibias dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = $supply
alter vctrl dc = 0.85
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = 0
alter vdnb dc = $supply
op
let isupply = vmeter#branch * 1e6
let power_mw = isupply * $supply * 1e-3
echo "supply_idle_c4_ua = $&isupply" >> figures.txt
echo "power_idle_c4_mw = $&power_mw" >> figures.txt
print v(xpump.dummy) v(vctrl) v(xpump.yu) v(xpump.yd) v(xpump.nbc) v(xpump.pbc) v(ib) v(xpump.nbn) v(xpump.tail) v(xpump.xu_base) v(xpump.xd_base)

* figures last, after the notes of the operating points
shell cat figures.txt
.endc
.end
