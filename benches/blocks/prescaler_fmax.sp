prescaler input frequency sweep, low and high
.include corner.spice
.include circuits/prescaler.spice

.options method=trap
.param fclk=1e9 edge={min(50p, 0.15/fclk)}

* define a kit inverter for the drivers
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* drive clk through a kit inverter
vsup vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xdrive src clk vdd 0 bench_inv
* load the output as in the chip
xdut clk vdd out vdd 0 prescaler
cload out 0 10f

.control
echo "sweeping the prescaler input frequency"
compose freqs values 0.1e9 0.2e9 0.4e9 0.8e9 1.0e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.3e9 2.6e9 3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 7.0e9 8.0e9
let fmin_ghz = 0
let fmax_ghz = 0
let still_good = 1
let index = 0
repeat 21
  let f = freqs[index]
  alterparam fclk = $&f
  reset
  let tstop = 110/f
  let tmax = 0.02/f
  tran $&tmax $&tstop 0 $&tmax
  let t_rise1 = -1
  let t_rise2 = -1
  meas tran t_rise1 when v(out)=0.9 rise=3
  meas tran t_rise2 when v(out)=0.9 rise=11
  let ratio = 0
  if t_rise1 > 0
    if t_rise2 > t_rise1
      let ratio = (t_rise2 - t_rise1)/8*f
    end
  end
  let f_ghz = f/1e9
  echo "input $&f_ghz GHz, ratio $&ratio"

  * keep the contiguous band of correct division that holds 0.8 GHz
  * A single miscount moves the ratio far more than this, and a ratio off by more than
  * 0.05% shows a first stage close to failing.
  if abs(ratio - 8) < 0.004
    if fmin_ghz eq 0
      let fmin_ghz = f_ghz
    end
    if still_good > 0
      let fmax_ghz = f_ghz
    end
  else
    if f < 0.8e9
      let fmin_ghz = 0
    else
      let still_good = 0
    end
  end
  destroy all
  let index = index + 1
end
print fmin_ghz fmax_ghz
.endc
.end
