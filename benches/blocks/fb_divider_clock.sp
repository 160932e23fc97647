fb_divider clocked at 960 MHz
.include corner.spice
.include circuits/fb_divider.spice

.options method=trap maxstep=20p
.param fclk=960e6 edge=50p

* define a kit inverter for the drivers
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* supply the driver apart from the divider
vsup vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* drive clk through an ammeter
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xdrive src clk_drive vdrive 0 bench_inv
vmeter clk_drive clk 0

* load fb with the PFD and the lock detector
xdut clk fb vdd 0 fb_divider
cload fb 0 15f

.tran 10p 260n

.control
run
echo "running fb_divider at 960 MHz"

* measure frequency and duty
meas tran t_rise1 when v(fb)={vdd/2} rise=3
meas tran t_rise2 when v(fb)={vdd/2} rise=11
meas tran t_fall1 when v(fb)={vdd/2} fall=3
let fb_period = (t_rise2 - t_rise1)/8
let fb_freq_mhz = 1e-6/fb_period
let fb_high = t_fall1 - t_rise1
if fb_high < 0
  let fb_high = fb_high + fb_period
end
let fb_duty_pct = 100*fb_high/fb_period
let fb_ratio = fb_period*960e6
print fb_freq_mhz fb_ratio fb_duty_pct

* measure supply power over whole output cycles
let supply = v(vdd)[0]
meas tran q_supply integ i(vsup) from=$&t_rise1 to=$&t_rise2
let fb_power_uw = -1e6*q_supply*supply/(t_rise2 - t_rise1)
print fb_power_uw

* measure the charge clk takes on 16 rising edges
let period = 1/960e6
let count = 0
let q_sum = 0
repeat 16
  let t_start = 0.2e-9 + (60.5 + count)*period - 25e-12
  let t_stop = t_start + 0.5*period
  meas tran q_edge integ i(vmeter) from=$&t_start to=$&t_stop
  let q_sum = q_sum + q_edge
  let count = count + 1
end
let clk_cin_ff = 1e15*q_sum/16/supply
print clk_cin_ff

* measure the clk edge at the pin
let low = 0.1*supply
let high = 0.9*supply
meas tran clk_rise trig v(clk) val=$&low rise=60 targ v(clk) val=$&high rise=60
meas tran clk_fall trig v(clk) val=$&high fall=60 targ v(clk) val=$&low fall=60
let clk_rise_ps = 1e12*clk_rise
let clk_fall_ps = 1e12*clk_fall
print clk_rise_ps clk_fall_ps

* report the simulation cost
rusage trantime
.endc
.end
