Tile divider injection switch overdrive
.include corner.spice
.include circuits/tile_divider.spice
.include circuits/tile_buffer.spice
.include circuits/bias.spice

.param code=255 rng=3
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

* Hold the controls at the strongest injection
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
vstr0 inj_str0 0 {vdd}
vstr1 inj_str1 0 {vdd}
ven inj_en 0 {vdd}
ven_out out_en 0 {vdd}

* Load the divider with the real buffer
vsettle settle 0 0
xdut clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib_tile ip in qp qn vdd 0 tile_divider
xbuf ip in qp qn out_en ib_tbuf clk_i clk_q vddb 0 tile_buffer
cload_i clk_i 0 25f
cload_q clk_q 0 20f
ikick ip 0 pulse(0 1u 0.2n 50p 50p 0.3n 1)

.options method=trap maxstep=20p rshunt=1e12
.tran 20p 60n

.control
* Check the top of range 3, where the common mode is lowest, and the bottom of range 0
foreach case 3255 0
  let rc = $case
  let rr = floor(rc/1000)
  let cc = rc - 1000*rr
  alterparam code = $&cc
  alterparam rng = $&rr
  set c = $case
  reset
  op
  let vth = abs(@m.xdut.xp_inj0.msky130_fd_pr__pfet_01v8_lvt[vth])
  set vthv = "$&vth"
  run
  let vmid = mean(v(vdd))/2
  let cm = (v(ip)+v(in))/2
  meas tran cm_i avg cm from=30n to=60n
  meas tran cm_low min cm from=30n to=60n
  meas tran gate_low min v(xdut.gate0) from=30n to=60n
  let od = cm_i - gate_low - $vthv
  let od_worst = cm_low - gate_low - $vthv
  echo "switch_vth_c$c = $vthv"
  echo "i_common_mode_c$c = $&cm_i"
  echo "nand_low_c$c = $&gate_low"
  echo "overdrive_c$c = $&od"
  echo "overdrive_min_cm_c$c = $&od_worst"
  meas tran pulse_up when v(xdut.pulse)=$&vmid rise=1 td=20n
  meas tran pulse_down when v(xdut.pulse)=$&vmid fall=1 td=$&pulse_up
  let pulse_ps = (pulse_down-pulse_up)*1e12
  echo "pulse_width_ps_c$c = $&pulse_ps"
end
.endc
.end
