* Tri-state phase-frequency detector
.subckt pfd ref fb pfd_hold up upb dn dnb vdd vss

* catch the rising edges
xref ref rst up_int vdd vss pfd_edge
xfb fb rst dn_int vdd vss pfd_edge

* detect both outputs high
xpand0 both_n up_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as wide as the series nfets
xpand1 both_n dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as wide as the series nfets
xnand0 both_n up_int and_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice the inverter nfet
xnand1 and_mid dn_int vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice the inverter nfet
cw_both_n both_n vss 1f ; wire load estimate

* delay the reset
* The delay keeps both outputs high long enough for the pump switches to turn fully on,
* which removes the dead zone. Channel length sets it.
xpdl0 dl0 both_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel for delay
xndl0 dl0 both_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel for delay
xpdl1 dl1 dl0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel for delay
xndl1 dl1 dl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel for delay
xpdl2 dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel for delay
xndl2 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel for delay
xpdl3 dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel for delay
xndl3 dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel for delay
cw_dl0 dl0 vss 0.5f ; wire load estimate, every net inside the delay line gets 0.5 fF
cw_dl1 dl1 vss 0.5f ; wire load estimate
cw_dl2 dl2 vss 0.5f ; wire load estimate
cw_dl3 dl3 vss 0.5f ; wire load estimate

* invert the hold input
xphold hold_n pfd_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static input
xnhold hold_n pfd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input
cw_hold_n hold_n vss 1f ; wire load estimate

* reset on the delayed coincidence or on hold
xprst0 rst dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives four reset gates and the route
xprst1 rst hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives four reset gates and the route
xnrst0 rst dl3 rst_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, as wide as the pfet
xnrst1 rst_mid hold_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, as wide as the pfet
cw_rst rst vss 2f ; wire load estimate, 2 fF for the route to both flip-flops

* drive the switch pairs
xupdrive up_int up upb vdd vss pfd_drive
xdndrive dn_int dn dnb vdd vss pfd_drive

.ends pfd

* Rising edge sets out, rst clears it
.subckt pfd_edge clk rst out vdd vss

* precharge x while clk is low
xp1 a rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, x has 10 ns to charge
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, x has 10 ns to charge
xn1 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clears x quickly on reset
cw_x x vss 0.5f ; wire load estimate, every net inside a cell gets 0.5 fF

* pull y low on the edge, high on reset
xp3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fast reset edge
xn2 y clk b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, fast set edge
xn3 b x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, fast set edge
cw_y y vss 0.5f ; wire load estimate

* invert to the output
xp4 out y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the and gate and the output driver
xn4 out y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_out out vss 1f ; wire load estimate

.ends pfd_edge

* Complementary outputs with matched delay
.subckt pfd_drive in out outb vdd vss

* invert twice for out
xp0 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the output stage
xn0 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet for equal edges
cw_inb inb vss 0.5f ; wire load estimate
xp1 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 7 fF of switch gate and route
xn1 out inb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; half the pfet for equal edges
cw_out out vss 1f ; wire load estimate

* pass and invert once for outb
* The always-on pass gate stands in for the first inverter and matches its delay, which keeps
* the two outputs crossing together.
xpp inp vss in vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; delay matched to the first inverter
xnp inp vdd in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay matched to the first inverter
cw_inp inp vss 0.5f ; wire load estimate
xp2 outb inp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 7 fF of switch gate and route
xn2 outb inp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; half the pfet for equal edges
cw_outb outb vss 1f ; wire load estimate

.ends pfd_drive
