Tile divider lock time and quadrature at divide-by 5/3
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice
.include circuits/bias.spice

.param code=74 rng=2 str=3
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

* Drive 960 MHz with 50 ps edges
vref clk_src 0 pulse(0 {vdd} 0.37n 50p 50p 0.4708n 1.04167n)
xclk clk_src clk960 vdda 0 clkbuf
croute clk960 0 100f

* Hold the controls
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

* Load the divider with the real buffer
vsettle settle 0 0
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib_tile ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en ib_tbuf clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

* Kick the ring differentially at start
ikick ip 0 pulse(0 1u 0.2n 50p 50p 0.3n 1)

.options method=trap maxstep=20p rshunt=1e12
.tran 20p 250n

.control
let tol = 0.3
run
let vd = v(ip)-v(in)
let vq = v(qp)-v(qn)

* Slide an 18-cycle window in 5 ns steps. Lock is the end of the last window more than 0.3 MHz off, which allows the 2 degree phase wobble seen at 5/3.
let start = 10n
let last_miss = 0
while start < 215n
  let tw = 1
  meas tran tw trig vd val=0 td=$&start rise=1 targ vd val=0 td=$&start rise=19
  let fw = 18/tw/1e6
  if abs(fw-576) > tol
    let last_miss = start
  end
  let start = start + 5n
end
let lock_ns = last_miss*1e9 + 31.25
echo "lock_time_ns = $&lock_ns"

* Measure quadrature from the zero crossings once locked
meas tran ti when vd=0 rise=1 td=220n
meas tran tq when vq=0 rise=1 td=220n
let skew = (tq-ti)*576e6*360
let qerr = skew - 360*floor(skew/360) - 90
echo "quadrature_error_deg = $&qerr"
.endc
.end
