Tile output buffer duty, power and enable
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice

.param code=147
.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}
.param b6={vdd*(floor(code/64)-2*floor(code/128))}
.param b7={vdd*(floor(code/128)-2*floor(code/256))}

* Supply the buffer on its own
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias ib 0 10u

* Run the ring free near 720 MHz to drive the buffer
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
xring clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 inj_str0 inj_str1 inj_en ib ip in qp qn vdd 0 tile_divider
ikick ip 0 pulse(0 50u 0.2n 50p 50p 0.3n 1)

* Drop the enable at 40.3 ns and raise it at 60.55 ns, through 200 ohm
ven_src en_src 0 pwl(0 {vdd} 40.3n {vdd} 40.4n 0 60.55n 0 60.65n {vdd})
ren en_src out_en 200

* Load clk_i with the prescaler and route, clk_q with route
xdut ip in qp qn out_en clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

.options method=trap maxstep=20p
.tran 20p 80n

.control
run
let vmid = mean(v(vddb))/2
meas tran period trig v(clk_i) val=$&vmid td=20n rise=1 targ v(clk_i) val=$&vmid td=20n rise=11
let period = period/10
let fmhz = 1/period/1e6
meas tran rise_i when v(clk_i)=$&vmid rise=1 td=20n
meas tran fall_i when v(clk_i)=$&vmid fall=1 td=$&rise_i
meas tran rise_q when v(clk_q)=$&vmid rise=1 td=20n
meas tran fall_q when v(clk_q)=$&vmid fall=1 td=$&rise_q
let high_i = fall_i - rise_i
let high_q = fall_q - rise_q
meas tran edge_i when v(clk_i)=$&vmid rise=1 td=30n
meas tran edge_q when v(clk_q)=$&vmid rise=1 td=30n
meas tran ibuf avg i(vddb) from=20n to=40n
meas tran vsup avg v(vddb) from=20n to=40n
let duty_i = 100*high_i/period
let duty_q = 100*high_q/period
let skew = (edge_q-edge_i)/period*360
let qerr = skew - 360*floor(skew/360) - 90
let power_mw = -ibuf*vsup*1e3
echo "tile_mhz = $&fmhz"
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "quadrature_error_deg = $&qerr"
echo "buffer_power_mw = $&power_mw"

* Check that every pulse across the enable changes is full width or absent
meas tran off_max max v(clk_i) from=45n to=58n
echo "disabled_max_v = $&off_max"
let narrow = 1
let k = 1
while k < 20
  let tr = 0
  let tf = 0
  meas tran tr when v(clk_i)=$&vmid rise=$&k td=36n
  meas tran tf when v(clk_i)=$&vmid fall=1 td=$&tr
  let hw = tf - tr
  if hw > 0 & hw < narrow
    let narrow = hw
  end
  let k = k + 1
end
let narrow_pct = 100*narrow/period
echo "narrowest_high_pct = $&narrow_pct"
.endc
.end
