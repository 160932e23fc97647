* Feedback divider, divide by 20
.subckt fb_divider clk fb vdd vss

* halve twice
xhalf clk vdd clk480 vdd vss fb_divider_div2
xquarter clk480 vdd clk240 vdd vss fb_divider_div2

* build the clock pair of the divide-by-5
xpck0 ckb clk240 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twelve gates of the three flip-flops
xnck0 ckb clk240 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_ckb ckb vss 2f ; wire load estimate
xpck1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twelve gates of the three flip-flops
xnck1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_ck ck vss 2f ; wire load estimate, 2 fF for a net between cells

* count 000, 001, 011, 110, 100 in (q2 q1 q0)
* Shifting in nor(q2, q1) sends 010 to 100, 111 to 110 and 101 through 010 to 100. Every
* illegal state is therefore left within two cycles without a reset.
xff0 next q0 ck ckb vdd vss fb_divider_dff
xff1 q0 q1 ck ckb vdd vss fb_divider_dff
xff2 q1 q2 ck ckb vdd vss fb_divider_dff

* form the next state
xpnor0 nor_mid q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice the nfet width
xpnor1 next q1 nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice the nfet width
xnnor0 next q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 4 ns of slack at 240 MHz
xnnor1 next q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 4 ns of slack at 240 MHz
cw_next next vss 1f ; wire load estimate

* buffer the output
xpout0 fbb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, keeps the load on q2 light
xnout0 fbb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet for equal edges
cw_fbb fbb vss 1f ; wire load estimate
xpout1 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 15 fF of PFD and lock detector plus route
xnout1 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; half the pfet for equal edges
cw_fb fb vss 3f ; wire load estimate, fb leaves the block on a longer route

.ends fb_divider

* Static master-slave flip-flop, rising edge of ck
.subckt fb_divider_dff d q ck ckb vdd vss

* pass d while ck is low
xpm m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate
xnm m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate
xpmi mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the slave gate and keeper
xnmi mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet for equal edges

* keep the master while ck is high
xpmk0 mk0 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xpmk1 m ckb mk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xnmk1 m ck mk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xnmk0 mk1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
cw_m m vss 0.5f ; wire load estimate, every net inside a cell gets 0.5 fF
cw_mb mb vss 0.5f ; wire load estimate

* pass the master while ck is high
xps s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate
xns s ck mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate
xpsi q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the next flip-flop, the nor and the buffer
xnsi q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet for equal edges

* keep the slave while ck is low
xpsk0 sk0 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xpsk1 s ck sk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xnsk1 s ckb sk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
xnsk0 sk1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, off while the gate passes
cw_s s vss 0.5f ; wire load estimate
cw_q q vss 1f ; wire load estimate

.ends fb_divider_dff

* TSPC divide-by-2 with enable
.subckt fb_divider_div2 clk en q vdd vss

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

.ends fb_divider_div2
