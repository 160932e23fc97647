Tile divider free-running frequency against DAC code
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice

.param code=0
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}
.param b6={vdd*(floor(code/64)-2*floor(code/128))}
.param b7={vdd*(floor(code/128)-2*floor(code/256))}

* Supply the block and sink the bias
vdd vdd 0 {vdd}
ibias ib 0 10u

* Hold the controls, injection off
vd0 dac0 0 {b0}
vd1 dac1 0 {b1}
vd2 dac2 0 {b2}
vd3 dac3 0 {b3}
vd4 dac4 0 {b4}
vd5 dac5 0 {b5}
vd6 dac6 0 {b6}
vd7 dac7 0 {b7}
vstr0 inj_str0 0 0
vstr1 inj_str1 0 0
ven inj_en 0 0
vclk clk960 0 0
ven_out out_en 0 {vdd}

* Load the divider with the real buffer
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 inj_str0 inj_str1 inj_en ib ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en clk_i clk_q vdd 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

* Kick the ring differentially at start
ikick ip 0 pulse(0 50u 0.2n 50p 50p 0.3n 1)

.options method=trap maxstep=25p
.tran 25p 60n

.control
echo "code sweep at injection off"
foreach c 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255
  alterparam code=$c
  reset
  run
  let vd = v(ip)-v(in)
  meas tran tper trig vd val=0 td=30n rise=1 targ vd val=0 td=30n rise=6
  let fmhz = 5/tper/1e6
  meas tran cm_i avg v(ip) from=30n to=60n
  meas tran idd avg i(vdd) from=30n to=60n
  meas tran vsup avg v(vdd) from=30n to=60n
  echo "fmhz_$c = $&fmhz"
  echo "cm_i_$c = $&cm_i"
  let pw = -idd*vsup*1e3
  echo "power_mw_$c = $&pw"
  let tper = 0
end
.endc
.end
