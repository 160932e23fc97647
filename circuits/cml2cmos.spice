* Differential clock to CMOS

.subckt cml2cmos inp inn ib out vdd vss
* bias
xib_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; terminates the 10 uA sink, long for matching
xib_mirror nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies 10 uA into the tail reference
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; tail reference, same length as the tail

* amplifier
xtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; 15x, 150 uA slews amp in 30 ps
xpair_p mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for a 1.05 V input common mode, small to load the ring lightly
xpair_n amp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for a 1.05 V input common mode, small to load the ring lightly
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length for a fast mirror pole
xmirror_out amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the diode, equal rise and fall slew on amp

* inverter chain
xinv1_n buf1 amp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; small, keeps the amp load near 5 fF
xinv1_p buf1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.8x the nfet for a centred threshold
xinv2_n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; taper of 3
xinv2_p buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.7x the nfet for a centred threshold
xinv3_n out buf2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; rise and fall under 80 ps into 115 fF at slow
xinv3_p out buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; 2.6x the nfet for a centred threshold

* wiring
* Every internal net is a short local hop (2 fF). The route on out belongs to the next level.
cw_nref nref vss 2f ; wire load estimate
cw_amp amp vss 2f ; wire load estimate
cw_buf1 buf1 vss 2f ; wire load estimate
cw_buf2 buf2 vss 2f ; wire load estimate
.ends cml2cmos
