Tile divider phase kick of one clock pulse against its position
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice
.include circuits/bias.spice

.param code=74 rng=2 str=3 tp=1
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

* Send one clock pulse of 0.47 ns with 50 ps edges at tp
vref clk_src 0 pwl(0 0 {tp} 0 {tp+50p} {vdd} {tp+520p} {vdd} {tp+570p} 0)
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
ven inj_en 0 {vdd}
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
* Set the case and the number of positions over one ring cycle
* Loop state is kept in shell variables, because every analysis opens a new plot and vectors do not carry over.
set code = 74
set rng = 2
set str = 3
set positions = 16
alterparam code = $code
alterparam rng = $rng
alterparam str = $str

* Run without a pulse for the reference crossings
alterparam tp = 1
reset
tran 20p 34n
let vd = v(ip)-v(in)
meas tran t0 when vd=0 rise=1 td=20n
meas tran t1 when vd=0 rise=2 td=20n
let period = t1 - t0
let tdref = t0 + 3.5*period
meas tran tref when vd=0 rise=1 td=$&tdref
set t0v = "$&t0"
set periodv = "$&period"
set trefv = "$&tref"
echo "ring period $periodv s"

* Place the source edge through one cycle and read the shift about four cycles on
set k = 0
while $k lt $positions
  let place = $t0v + $periodv*$k/$positions
  set placev = "$&place"
  alterparam tp = $placev
  reset
  tran 20p 34n
  let vd = v(ip)-v(in)
  let tdnew = $t0v + 3.5*$periodv
  meas tran tnew when vd=0 rise=1 td=$&tdnew
  let kick = ($trefv - tnew)*1e12
  let gate_on = 0
  let vhalf = 0.5*v(vdd)[0]
  meas tran gate_on when v(xdut.gate0)=$&vhalf fall=1 td=$placev
  if gate_on eq 0
    let phase = -1
  else
    let phase = 360*(gate_on - $t0v)/$periodv
    let phase = phase - 360*floor(phase/360)
  end
  let deg = 360*$k/$positions
  echo "progress: source edge at $&deg deg of I, switch on at $&phase deg of I (-1 for none), kick $&kick ps"
  echo "kick_ps_p$k = $&kick"
  echo "switch_on_deg_p$k = $&phase"
  let x = $k + 1
  set k = "$&x"
end
.endc
.end
