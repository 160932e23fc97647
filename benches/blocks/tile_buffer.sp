Tile output buffer duty, power and enable
.include corner.spice
.include circuits/tile_buffer.spice

.param freq=720e6
.param cm=1.25
.param swing=0.6
.param rsource=1k

* Supply the buffer on its own and sink the bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias ib 0 10u

* Drive I and Q in quadrature through the ring's source impedance
vip ip_s 0 sin({cm} {swing/4} {freq} 0 0 0)
vin in_s 0 sin({cm} {swing/4} {freq} 0 0 180)
vqp qp_s 0 sin({cm} {swing/4} {freq} 0 0 -90)
vqn qn_s 0 sin({cm} {swing/4} {freq} 0 0 90)
rip ip_s ip {rsource}
rin in_s in {rsource}
rqp qp_s qp {rsource}
rqn qn_s qn {rsource}

* Drop the enable at 120.3 ns and raise it at 135.55 ns, through 200 ohm
* The duty loop settles in the first 100 ns, so both changes come after it.
ven_src en_src 0 pwl(0 {vdd} 120.3n {vdd} 120.4n 0 135.55n 0 135.65n {vdd})
ren en_src out_en 200

* Load clk_i with the prescaler and route, clk_q with route
xdut ip in qp qn out_en ib clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f

.options method=trap
.tran 5p 150n 0 5p

.control
run
let vmid = mean(v(vddb))/2
let period = 1/720e6
let fmhz = 720

* Measure duty, quadrature and power over ten settled cycles
meas tran rise_i when v(clk_i)=$&vmid rise=1 td=105n
meas tran fall_i when v(clk_i)=$&vmid fall=1 td=$&rise_i
meas tran next_i when v(clk_i)=$&vmid rise=1 td=$&fall_i
meas tran rise_q when v(clk_q)=$&vmid rise=1 td=$&rise_i
meas tran fall_q when v(clk_q)=$&vmid fall=1 td=$&rise_q
meas tran next_q when v(clk_q)=$&vmid rise=1 td=$&fall_q
meas tran ibuf avg i(vddb) from=105n to=118.89n
meas tran vsup avg v(vddb) from=105n to=118.89n
let duty_i = 100*(fall_i - rise_i)/(next_i - rise_i)
let duty_q = 100*(fall_q - rise_q)/(next_q - rise_q)
let qlag = 360*(rise_q - rise_i)/period
let power_mw = -ibuf*vsup*1e3
echo "tile_mhz = $&fmhz"
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "q_lag_deg = $&qlag"
echo "buffer_power_mw = $&power_mw"

* Check that every pulse across the enable changes is full width or absent
meas tran off_max max v(clk_i) from=124n to=134n
echo "disabled_max_v = $&off_max"
let narrow = 1
let k = 1
while k < 20
  let tr = 0
  let tf = 0
  meas tran tr when v(clk_i)=$&vmid rise=$&k td=116n
  meas tran tf when v(clk_i)=$&vmid fall=1 td=$&tr
  let hw = tf - tr
  if tr > 116e-9 & hw > 0 & hw < narrow
    let narrow = hw
  end
  let k = k + 1
end
let narrow_pct = 100*narrow/period
echo "narrowest_high_pct = $&narrow_pct"
.endc
.end
