* Calibration prescaler, divide by 8
.subckt prescaler clk en out vdd vss

* gate the clock with en
* The en device is placed next to vss. After en falls, the stack node charges on the next high
* clk and then stays put.
xpg0 gate_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; keeps the clk load small
xpg1 gate_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
xng0 gate_n clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, so as wide as the pfet
xng1 gate_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, so as wide as the pfet
cw_gate_n gate_n vss 0.5f ; wire load estimate, every net inside a cell gets 0.5 fF
xpg2 gated gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the first stage clock, about 5 fF
xng2 gated gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_gated gated vss 1f ; wire load estimate, 1 fF for a net between adjacent cells

* divide by 2 three times
xdiv0 gated en half vdd vss prescaler_div2
xdiv1 half en quarter vdd vss prescaler_div2
xdiv2 quarter en eighth vdd vss prescaler_div2

* buffer the output
xpo0 outb eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small first stage
xno0 outb eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet for equal edges
cw_outb outb vss 0.5f ; wire load estimate
xpo1 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 10 fF counter input plus route
xno1 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_out out vss 3f ; wire load estimate, out leaves the block on a longer route

.ends prescaler

* TSPC divide-by-2 with enable
.subckt prescaler_div2 clk en q vdd vss

* sample tog while clk is low
xp1 a tog vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, so twice the nfet width
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, so twice the nfet width
xn1 x tog vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x only needs to fall within half a cycle
cw_x x vss 0.5f ; wire load estimate

* precharge and evaluate
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within the low half cycle
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; wide, to discharge y before the output stage conducts much
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; wide, to discharge y before the output stage conducts much
cw_y y vss 0.5f ; wire load estimate

* drive tog on the rising edge
xp4 tog y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives the latch input and the buffer
xn4 tog clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair matched to xp4
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair matched to xp4
cw_tog tog vss 0.5f ; wire load estimate, every net inside a cell gets 0.5 fF

* park while disabled
* While en is low, tog is held high. Then x, y and tog are all driven and q rests low, and a
* stopped divider neither drifts nor draws current.
xp5 tog en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds a static level

* buffer the output
xp6 q tog vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the next stage clock, about 6 fF
xn6 q tog vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_q q vss 2f ; wire load estimate, a short route to the next cell

.ends prescaler_div2
