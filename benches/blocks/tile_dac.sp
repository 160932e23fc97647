Tile divider DAC steps at the segment boundaries
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/bias.spice

.param code=0 rng=3
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}
.param b6={vdd*(floor(code/64)-2*floor(code/128))}
.param b7={vdd*(floor(code/128)-2*floor(code/256))}
.param r0={vdd*(rng-2*floor(rng/2))}
.param r1={vdd*floor(rng/2)}

* Supply the tile and the bias
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdda 0 bias
vcp ib_cp vdda 0
vflt ib_flt vdda 0
vvco ib_vco vdda 0
vcml ib_cml vdda 0
vtbuf ib_tbuf vdda 0

* Hold the controls with the ring at rest
vd0 dac0 0 {b0}
vd1 dac1 0 {b1}
vd2 dac2 0 {b2}
vd3 dac3 0 {b3}
vd4 dac4 0 {b4}
vd5 dac5 0 {b5}
vd6 dac6 0 {b6}
vd7 dac7 0 {b7}
vr0 range0 0 {r0}
vr1 range1 0 {r1}
vstr0 inj_str0 0 0
vstr1 inj_str1 0 0
ven inj_en 0 0
vclk clk960 0 0
vsettle settle 0 0
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib_tile ip in qp qn vdd 0 tile_divider

.control
* Read the DAC current on each side of the three marked boundaries
* The codes are set with alter on the sources, so every operating point sees the same mismatch sample. Values are kept in shell variables, because every analysis opens a new plot.
op
let vsup = v(vdd)
set vsup = "$&vsup"
foreach pair 15 127 239
  foreach side 0 1
    let c = $pair + $side
    set bit = 0
    while $bit lt 8
      let level = $vsup*(floor(c/2^$bit) - 2*floor(c/2^($bit+1)))
      alter vd$bit dc = $&level
      let x = $bit + 1
      set bit = "$&x"
    end
    op
    let itail = @m.xdut.xn_sum.msky130_fd_pr__nfet_01v8[id]*1e6
    set itail$side = "$&itail"
  end
  let stepua = $itail1 - $itail0
  echo "dac_ua_c$pair = $itail0"
  echo "dac_step_ua_c$pair = $&stepua"
end
.endc
.end
