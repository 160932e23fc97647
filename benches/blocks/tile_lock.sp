Tile divider injection locking range
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice

.param code=83 str=1
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}
.param b6={vdd*(floor(code/64)-2*floor(code/128))}
.param b7={vdd*(floor(code/128)-2*floor(code/256))}
.param s0={vdd*(str-2*floor(str/2))}
.param s1={vdd*floor(str/2)}

* Buffer the clock into 100 fF of route
.subckt clkbuf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clkbuf

* Supply the block and sink the bias
vdd vdd 0 {vdd}
ibias ib 0 10u

* Drive 960 MHz with 50 ps edges
vref clk_src 0 pulse(0 {vdd} 0.37n 50p 50p 0.4708n 1.04167n)
xclk clk_src clk960 vdd 0 clkbuf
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
vstr0 inj_str0 0 {s0}
vstr1 inj_str1 0 {s1}
ven inj_en 0 {vdd}
ven_out out_en 0 {vdd}

* Load the divider with the real buffer
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 inj_str0 inj_str1 inj_en ib ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en clk_i clk_q vdd 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

* Kick the ring differentially at start
ikick ip 0 pulse(0 50u 0.2n 50p 50p 0.3n 1)

.options method=trap maxstep=20p
.tran 20p 250n

.control
let tol = 0.05

echo "divide-by 5/3, 576 MHz, inj_str 1"
foreach c 76 78 80 82 84 86 88
  alterparam code=$c
  reset
  run
  let vd = v(ip)-v(in)
  let t1 = 1
  let t2 = 1
  meas tran t1 trig vd val=0 td=170n rise=1 targ vd val=0 td=170n rise=19
  meas tran t2 trig vd val=0 td=210n rise=1 targ vd val=0 td=210n rise=19
  let f1 = 18/t1/1e6
  let f2 = 18/t2/1e6
  let locked = (abs(f1-576) lt tol) * (abs(f2-576) lt tol)
  echo "lock576_c$c = $&locked"
  echo "fa576_c$c = $&f1"
  echo "fb576_c$c = $&f2"
end

echo "divide-by 3/2, 640 MHz, inj_str 1"
foreach c 92 96 100 104 108 112
  alterparam code=$c
  reset
  run
  let vd = v(ip)-v(in)
  let t1 = 1
  let t2 = 1
  meas tran t1 trig vd val=0 td=170n rise=1 targ vd val=0 td=170n rise=19
  meas tran t2 trig vd val=0 td=210n rise=1 targ vd val=0 td=210n rise=19
  let f1 = 18/t1/1e6
  let f2 = 18/t2/1e6
  let locked = (abs(f1-640) lt tol) * (abs(f2-640) lt tol)
  echo "lock640_c$c = $&locked"
  echo "fa640_c$c = $&f1"
  echo "fb640_c$c = $&f2"
end
.endc
.end
