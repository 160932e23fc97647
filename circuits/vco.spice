* Band-switched ring oscillator

.subckt vco_stage inp inn outp outn vbn vbp band0 band1 band2 band3 band4 vdd vss
* input pair and tail
xpair_p outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lvt and wide, so the tail node sits above the tail's Vdsat
xpair_n outn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as xpair_p
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 ad=37.12 as=37.12 pd=256.6 ps=256.6 ; 8x the vbn diode, Vdsat about 0.1 V at the balanced point, 64 um2 against flicker

* symmetric loads
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; over twice minimum length, since at 0.3 um the threshold spread ran the fast corner 30% high
xbias_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as the diode, so the low level sits at vbp
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as xdiode_p
xbias_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as xbias_p

* band capacitors
* Five binary bits of one unit cap. The step is one unit over the node's whole capacitance, so it
* is largest in band 0 and falls to about 2.5% in band 31. An open switch's node is held at vdd,
* because with a resistor to vss the node rectified its swing through the larger bits and the ring
* settled over about 50 ns from its start.
xcap_p0 outp capp0 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=1 ; unit of about 4.7 fF, the step that covers the process spread in bands 4 to 27
xswitch_p0 capp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; about 1 kohm a unit, 3 ps on its cap
xpull_p0 capp0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_p1 outp capp1 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=2 ; 2 units, binary
xswitch_p1 capp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; about 1 kohm a unit, 3 ps on its cap
xpull_p1 capp1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_p2 outp capp2 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=4 ; 4 units, binary
xswitch_p2 capp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; about 1 kohm a unit, 3 ps on its cap
xpull_p2 capp2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_p3 outp capp3 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=8 ; 8 units, binary
xswitch_p3 capp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; about 1 kohm a unit, 3 ps on its cap
xpull_p3 capp3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_p4 outp capp4 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=16 ; 16 units, binary
xswitch_p4 capp4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 ; about 1 kohm a unit, 3 ps on its cap
xpull_p4 capp4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_n0 outn capn0 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=1 ; unit of about 4.7 fF, the step that covers the process spread in bands 4 to 27
xswitch_n0 capn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; about 1 kohm a unit, 3 ps on its cap
xpull_n0 capn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_n1 outn capn1 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=2 ; 2 units, binary
xswitch_n1 capn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; about 1 kohm a unit, 3 ps on its cap
xpull_n1 capn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_n2 outn capn2 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=4 ; 4 units, binary
xswitch_n2 capn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; about 1 kohm a unit, 3 ps on its cap
xpull_n2 capn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_n3 outn capn3 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=8 ; 8 units, binary
xswitch_n3 capn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; about 1 kohm a unit, 3 ps on its cap
xpull_n3 capn3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
xcap_n4 outn capn4 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37 m=16 ; 16 units, binary
xswitch_n4 capn4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 ; about 1 kohm a unit, 3 ps on its cap
xpull_n4 capn4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, holds the open switch's node at vdd
.ends vco_stage

.subckt vco vctrl band0 band1 band2 band3 band4 ib outp outn vdd vss
* control voltage to current
xvi vi vctrl vi_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps the V-to-I linear from 0.6 V
xvi_res vi_source vss vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 21 kohm of degeneration for a linear V-to-I
xvi_diode vi vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt leaves the V-to-I drain headroom at 1.1 V
xvi_mirror vbn vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; about the whole V-to-I current, 240 to 330 MHz/V at 960 MHz

* floor current from the ring current
* Filter the floor mirror's gate well below the loop bandwidth, since the bias and its
* mirrors otherwise set the ring's phase noise. Keep vbn and the V-to-I free of any slow
* pole, because the control path carries the loop's phase margin.
xib_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; terminates the ring current sink, long for matching
xib_filter ib ib_gate vdd sky130_fd_pr__res_high_po w=0.35 l=900 ; about 0.9 Mohm, carries no DC
xib_hold ib_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 ; about 3.7 pF to vdd, corner near 50 kHz
xib_mirror vbn ib_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.6 l=1 ad=7.714 as=7.714 pd=53.78 ps=53.78 ; about 7x, most of the tail, centres 960 MHz in bands 4 to 27 over the corners and crossings
xvbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; tail reference, same length as the tails, 8 um2 against flicker

* replica half stage for vbp
xrep_tail rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1/4 of a stage tail
xrep_pair vbp vdd rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1/4 of a pair device, held fully on
xrep_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of a load half
xrep_bias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of a load half

* ring
xstage1 outp outn n1p n1n vbn vbp band0 band1 band2 band3 band4 vdd vss vco_stage
xstage2 n1p n1n n2p n2n vbn vbp band0 band1 band2 band3 band4 vdd vss vco_stage
xstage3 n2p n2n outp outn vbn vbp band0 band1 band2 band3 band4 vdd vss vco_stage

* wiring
* Ring nodes are short stage-to-stage hops (3 fF). vbn and vbp span all three stages (5 fF).
cw_n1p n1p vss 3f ; wire load estimate
cw_n1n n1n vss 3f ; wire load estimate
cw_n2p n2p vss 3f ; wire load estimate
cw_n2n n2n vss 3f ; wire load estimate
cw_outp outp vss 3f ; wire load estimate
cw_outn outn vss 3f ; wire load estimate
cw_vbn vbn vss 5f ; wire load estimate
cw_vbp vbp vss 5f ; wire load estimate
cw_ib_gate ib_gate vss 2f ; wire load estimate
.ends vco
