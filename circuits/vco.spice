* Band-switched ring oscillator

.subckt vco_stage inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss
* input pair and tail
xpair_p outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt for gm at the 1.05 V ring common mode
xpair_n outn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt for gm at the 1.05 V ring common mode
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8x the vbn diode, about 0.3 mA

* symmetric loads
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; over twice minimum length, since at 0.3 um the threshold spread ran the fast corner 30% high
xbias_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as the diode, so the low level sits at vbp
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; over twice minimum length, since at 0.3 um the threshold spread ran the fast corner 30% high
xbias_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as the diode, so the low level sits at vbp

* band capacitors
xcap_p0 outp capp0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 ; with its shunt half a 2.1 fF step, under 5% at the high cap corner
xshunt_p0 capp0 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 ; shunt half, so no plate node floats
xswitch_p0 capp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 1 kohm, 2 ps on 2.1 fF
xbleed_p0 capp0 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; about 0.1 Mohm, holds the open switch's node at vss, since a floating node crept for microseconds as its junction rectified the swing
xcap_p1 outp capp1 sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23 ; 3.8 fF
xswitch_p1 capp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; scaled with the cap
xbleed_p1 capp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_p2 outp capp2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84 ; 7.9 fF, over twice bit 1 to widen the band span
xswitch_p2 capp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; scaled with the cap
xbleed_p2 capp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_p3 outp capp3 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88 m=2 ; 16.5 fF, steps at bit carries stay under 5%
xswitch_p3 capp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; scaled with the cap
xbleed_p3 capp3 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_n0 outn capn0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 ; with its shunt half a 2.1 fF step, under 5% at the high cap corner
xshunt_n0 capn0 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 ; shunt half, so no plate node floats
xswitch_n0 capn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 1 kohm, 2 ps on 2.1 fF
xbleed_n0 capn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_n1 outn capn1 sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23 ; 3.8 fF
xswitch_n1 capn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; scaled with the cap
xbleed_n1 capn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_n2 outn capn2 sky130_fd_pr__cap_mim_m3_1 w=1.84 l=1.84 ; 7.9 fF, over twice bit 1 to widen the band span
xswitch_n2 capn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; scaled with the cap
xbleed_n2 capn2 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
xcap_n3 outn capn3 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88 m=2 ; 16.5 fF, steps at bit carries stay under 5%
xswitch_n3 capn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; scaled with the cap
xbleed_n3 capn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; holds the open switch's node at vss
.ends vco_stage

.subckt vco vctrl band0 band1 band2 band3 ib outp outn vdd vss
* control voltage to current
xvi vi vctrl vi_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps the V-to-I linear from 0.6 V
xvi_res vi_source vss vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 21 kohm of degeneration for a linear V-to-I
xvi_diode vi vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt leaves the V-to-I drain headroom at 1.1 V
xvi_mirror vbn vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the V-to-I current, 190 to 310 MHz/V in the 960 MHz band

* floor current from the bias
* Filter the floor mirror's gate well below the loop bandwidth, since the bias and its
* mirrors otherwise set the ring's phase noise. Keep vbn and the V-to-I free of any slow
* pole, because the control path carries the loop's phase margin.
xib_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; terminates the 10 uA sink, long for matching
xib_filter ib ib_gate vdd sky130_fd_pr__res_high_po w=0.35 l=900 ; about 0.9 Mohm, carries no DC
xib_hold ib_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 ; about 3.7 pF to vdd, corner near 50 kHz
xib_mirror vbn ib_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 3.5x, most of the tail, so the ring is never starved
xvbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference, same length as the tails

* replica half stage for vbp
xrep_tail rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of a stage tail
xrep_pair vbp vdd rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1/4 of a pair device, held fully on
xrep_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of a load half
xrep_bias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of a load half

* ring
xstage1 outp outn n1p n1n vbn vbp band0 band1 band2 band3 vdd vss vco_stage
xstage2 n1p n1n n2p n2n vbn vbp band0 band1 band2 band3 vdd vss vco_stage
xstage3 n2p n2n outp outn vbn vbp band0 band1 band2 band3 vdd vss vco_stage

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
