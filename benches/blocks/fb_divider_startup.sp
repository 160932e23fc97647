fb_divider from four power-up states
.include corner.spice
.include circuits/fb_divider.spice

.options method=trap maxstep=20p
.param fclk=960e6 edge=50p

* define a kit inverter for the drivers
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

vsup vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fclk-edge} {1/fclk})

* build one divider per start state, each with its own driver and load
xdrive1 src clk1 vdd 0 bench_inv
xdrive2 src clk2 vdd 0 bench_inv
xdrive3 src clk3 vdd 0 bench_inv
xdrive4 src clk4 vdd 0 bench_inv
xd1 clk1 fb1 vdd 0 fb_divider
xd2 clk2 fb2 vdd 0 fb_divider
xd3 clk3 fb3 vdd 0 fb_divider
xd4 clk4 fb4 vdd 0 fb_divider
cload1 fb1 0 15f
cload2 fb2 0 15f
cload3 fb3 0 15f
cload4 fb4 0 15f

* set the start states (q2 q1 q0) 101, 111, 010 (illegal) and 000, with mixed TSPC states
* Each master is set equal to its output, because clk starts high and an open slave would
* otherwise copy the master before the first edge.
.ic v(xd1.q2)=1.8 v(xd1.q1)=0 v(xd1.q0)=1.8 v(xd1.xhalf.tog)=0 v(xd1.xquarter.tog)=0
+ v(xd1.xff2.m)=1.8 v(xd1.xff1.m)=0 v(xd1.xff0.m)=1.8
.ic v(xd2.q2)=1.8 v(xd2.q1)=1.8 v(xd2.q0)=1.8 v(xd2.xhalf.tog)=1.8 v(xd2.xquarter.tog)=0
+ v(xd2.xff2.m)=1.8 v(xd2.xff1.m)=1.8 v(xd2.xff0.m)=1.8
.ic v(xd3.q2)=0 v(xd3.q1)=1.8 v(xd3.q0)=0 v(xd3.xhalf.tog)=0 v(xd3.xquarter.tog)=1.8
+ v(xd3.xff2.m)=0 v(xd3.xff1.m)=1.8 v(xd3.xff0.m)=0
.ic v(xd4.q2)=0 v(xd4.q1)=0 v(xd4.q0)=0 v(xd4.xhalf.tog)=1.8 v(xd4.xquarter.tog)=1.8
+ v(xd4.xff2.m)=0 v(xd4.xff1.m)=0 v(xd4.xff0.m)=0

.tran 10p 110n

.control
run
echo "running fb_divider from four start states"
let supply = v(vdd)[0]
let mid = supply/2
foreach unit 1 2 3 4
  echo "divider {$unit}"

  * read the divide-by-5 state at t = 0 and after the first five clock edges
  let state = 4*(v(xd{$unit}.q2)[0] gt mid) + 2*(v(xd{$unit}.q1)[0] gt mid) + (v(xd{$unit}.q0)[0] gt mid)
  echo "  start state $&state"
  foreach edge 1 2 3 4 5
    let t_sample = -1
    meas tran t_sample when v(xd{$unit}.ck)=$&mid fall={$edge}
    meas tran q2_now find v(xd{$unit}.q2) at=$&t_sample
    meas tran q1_now find v(xd{$unit}.q1) at=$&t_sample
    meas tran q0_now find v(xd{$unit}.q0) at=$&t_sample
    let state = 4*(q2_now gt mid) + 2*(q1_now gt mid) + (q0_now gt mid)
    echo "  state $&state at falling edge {$edge} of the divide-by-5 clock"
  end

  * check the output period once running
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(fb{$unit})=$&mid rise=2
  meas tran t_last when v(fb{$unit})=$&mid rise=5
  let ratio = (t_last - t_first)/3*960e6
  echo "startup_ratio_{$unit} = $&ratio"
end
.endc
.end
