prescaler clocked at 720 MHz, enabled then stopped
.include corner.spice
.include circuits/prescaler.spice

.options method=trap maxstep=25p
.param fclk=720e6 edge=50p

* define a kit inverter for the drivers
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* supply the drivers apart from the prescaler
vsup vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* drive clk through an ammeter
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xdrive src clk_drive vdrive 0 bench_inv
vmeter clk_drive clk 0

* enable from 5 ns to 150 ns
ven en_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 150n 0 150.1n {vdd})
xen en_src en vdrive 0 bench_inv

* load out with the calibration counter
xdut clk en out vdd 0 prescaler
cload out 0 10f

.tran 10p 300n

.control
run
echo "running prescaler at 720 MHz"
let supply = v(vdd)[0]

* measure the division while enabled
meas tran t_rise1 when v(out)=0.9 rise=3
meas tran t_rise2 when v(out)=0.9 rise=11
let out_period = (t_rise2 - t_rise1)/8
let out_ratio = out_period*720e6
print out_ratio

* measure power while enabled
meas tran q_run integ i(vsup) from=$&t_rise1 to=$&t_rise2
let run_power_uw = -1e6*q_run*supply/(t_rise2 - t_rise1)
print run_power_uw

* measure power and activity while stopped
meas tran q_stop integ i(vsup) from=200n to=300n
let stop_power_uw = -1e6*q_stop*supply/100e-9
meas tran out_max_stopped max v(out) from=160n to=300n
meas tran half_max_stopped max v(xdut.half) from=160n to=300n
meas tran gated_max_stopped max v(xdut.gated) from=160n to=300n
print stop_power_uw out_max_stopped half_max_stopped gated_max_stopped

* measure the charge clk takes on 16 rising edges
let period = 1/720e6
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

* report the simulation cost
rusage trantime
.endc
.end
