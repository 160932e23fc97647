Tile divider locking range at one ratio and code
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice
.include circuits/bias.spice

.param code=74 rng=2 str=3 fclk=960e6 en=1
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
.param s0={vdd*(str-2*floor(str/2))}
.param s1={vdd*floor(str/2)}
.param tclk={1/fclk}

* Buffer the clock into 100 fF of route
.subckt clkbuf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clkbuf

* Supply the tile apart from the buffer, the bias and the clock
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* Take both tile currents from the bias block
xbias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdda 0 bias
vcp ib_cp vdda 0
vflt ib_flt vdda 0
vvco ib_vco vdda 0
vcml ib_cml vdda 0

* Drive the clock with 50 ps edges
vref clk_src 0 pulse(0 {vdd} 0.37n 50p 50p {tclk/2-50p} {tclk})
xclk clk_src clk960 vdda 0 clkbuf
croute clk960 0 100f

* Hold the controls, injection on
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
vstr0 inj_str0 0 {s0}
vstr1 inj_str1 0 {s1}
ven inj_en 0 {en*vdd}
ven_out out_en 0 {vdd}

* Load the divider with the buffer
vsettle settle 0 0
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib_tile ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en ib_tbuf clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f
ikick ip 0 pulse(0 1u 0.2n 50p 50p 0.3n 1)

.options method=trap maxstep=20p rshunt=1e12

.control
* Set the case: ratio num/den, range, code, strength and the MHz per code there from tile_free
* Loop state is kept in shell variables, because every analysis opens a new plot and vectors do not carry over.
set num = 5
set den = 3
set rng = 2
set code = 74
set str = 3
set step = 1.04
set settle = 110e-9
set hop = 1
set reach = 12
set tol = 0.05
alterparam code = $code
alterparam rng = $rng
alterparam str = $str

* Measure the free-running frequency with injection off
alterparam en = 0
reset
tran 20p 45n
let vd = v(ip)-v(in)
meas tran tfree trig vd val=0 td=25n rise=1 targ vd val=0 td=25n rise=9
let f0 = 8/tfree/1e6
set f0 = "$&f0"
alterparam en = 1
echo "free_mhz = $f0"
echo "locking range at $num/$den, range $rng code $code, inj_str $str"

* Search upward from the free-running frequency in hops for a locking point, then halve each edge four times
set phase = 0
let x = $f0 + 2
set ft = "$&x"
set lo_in = 0
set lo_out = 0
set hi_in = 0
set hi_out = 0
set n = 0
set trial = 0
while $phase lt 3
  let fclk = $ft*$num/$den*1e6
  alterparam fclk = $&fclk
  reset
  let tw = 18/($ft*1e6)
  let tstop = $settle + 2*tw + 3/($ft*1e6)
  let tstart = tstop - 2*tw - 2/($ft*1e6)
  set tstopv = "$&tstop"
  set tstartv = "$&tstart"
  tran 20p $tstopv
  let vmid = 0.5*vecmax(v(clk_i))
  let ta = 0
  let tb = 1
  let tc = 2
  meas tran ta when v(clk_i)=$&vmid rise=1 td=$tstartv
  meas tran tb when v(clk_i)=$&vmid rise=19 td=$tstartv
  meas tran tc when v(clk_i)=$&vmid rise=37 td=$tstartv
  let f1 = 18/(tb-ta)/1e6
  let f2 = 18/(tc-tb)/1e6
  let locked = (abs(f1-$ft) lt $tol) & (abs(f2-$ft) lt $tol)
  set locked = "$&locked"
  echo "progress: trial $trial at $ft MHz reads $&f1 and $&f2 MHz, locked $locked"
  let x = $trial + 1
  set trial = "$&x"
  if $phase eq 0
    if $locked eq 1
      set lo_in = $ft
      set hi_in = $ft
      let x = $ft - 10
      set lo_out = "$&x"
      let x = $ft + 16
      set hi_out = "$&x"
      set phase = 1
      set n = 0
      let x = ($lo_in + $lo_out)/2
      set ft = "$&x"
    else
      let x = $ft + $hop
      set ft = "$&x"
      let over = $ft - $f0
      if over gt $reach
        echo "no locking point found up to $reach MHz above the free-running frequency"
        set phase = 3
      end
    end
  else
    if $phase eq 1
      if $locked eq 1
        set lo_in = $ft
      else
        set lo_out = $ft
      end
      let x = $n + 1
      set n = "$&x"
      let x = ($lo_in + $lo_out)/2
      set ft = "$&x"
      if $n eq 4
        set phase = 2
        set n = 0
        let x = ($hi_in + $hi_out)/2
        set ft = "$&x"
      end
    else
      if $locked eq 1
        set hi_in = $ft
      else
        set hi_out = $ft
      end
      let x = $n + 1
      set n = "$&x"
      let x = ($hi_in + $hi_out)/2
      set ft = "$&x"
      if $n eq 4
        set phase = 3
      end
    end
  end
end

* Report the range in MHz and in codes, and its centre against the free-running frequency
let width = $hi_in - $lo_in
let centre = ($hi_in + $lo_in)/2
let shift = centre - $f0
let codes = width/$step
echo "lock_lo_mhz = $lo_in"
echo "lock_hi_mhz = $hi_in"
echo "lock_width_mhz = $&width"
echo "lock_width_codes = $&codes"
echo "centre_shift_mhz = $&shift"
.endc
.end
