* Tile quadrature divider

.subckt tile_divider_stage inp inn outp outn tail vdd vss
xin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.25 um keeps gds under the latch gain up to 330 uA at the fast corner
xin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xin_p
xload_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt diode load keeps the common mode above 1.1 V, 0.5 um so that its output conductance leaves the load negative at ff and 125 C
xload_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xload_p
xlatch_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; stronger than the diode for the hysteresis a two-stage ring needs
xlatch_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xlatch_p
.ends tile_divider_stage

.subckt tile_divider_inv a y vdd vss wp=1 wn=0.5 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tile_divider_inv

.subckt tile_divider_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control, small
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control, small
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two at the pfet width
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two at the pfet width
.ends tile_divider_nand2

.subckt tile_divider_nor2 a b y vdd vss wp=3 wn=1
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tile_divider_nor2

.subckt tile_divider_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulse input on top for the fastest fall
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of three, so twice the inverter width
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static enable at the bottom
.ends tile_divider_nand3

.subckt tile_divider_switch s d gate vdd
xp d gate s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, and four times the old width for four times the unit current, so that four in series still leave the cascode 0.2 V at ss and -40 C
.ends tile_divider_switch

.subckt tile_divider clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 range0 range1 inj_str0 inj_str1 inj_en settle ib ip in qp qn vdd vss

* Form the quadrature ring
xstage_i qn qp ip in tail_i vdd vss tile_divider_stage
xstage_q ip in qp qn tail_q vdd vss tile_divider_stage
xc_ip ip vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF, so that 720 MHz at slow needs under 400 uA a tail, clear of the current where the tail leaves saturation
xc_in in vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches xc_ip
xc_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches xc_ip
xc_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches xc_ip

* Mirror the ring current into the DAC
* The units' gate sits behind a 1 kHz filter, because the locked ring turns slow noise on its current into flat phase noise. The switch
* across the resistor is closed from reset until calibration starts, so that the gate settles in about a microsecond.
xp_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=38 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 38 units of about 1.05 uA take the 40 uA tile reference, four times the old unit current at the same density
* The resistor is 20 straight segments of 25 um, drawn side by side under a vdd shield and joined by metal at alternate ends.
* It is a quarter of the former 15 Mohm because the units' gates are four times larger, so the corner and the offset that gate leakage
* leaves across it stay as they were.
xr_ref1 ib ref1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; 500 um in all, about 3.7 Mohm, with the units' gates puts the corner under 1 kHz
xr_ref2 ref1 ref2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref3 ref2 ref3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref4 ref3 ref4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref5 ref4 ref5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref6 ref5 ref6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref7 ref6 ref7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref8 ref7 ref8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref9 ref8 ref9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref10 ref9 ref10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref11 ref10 ref11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref12 ref11 ref12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref13 ref12 ref13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref14 ref13 ref14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref15 ref14 ref15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref16 ref15 ref16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref17 ref16 ref17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref18 ref17 ref18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref19 ref18 ref19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xr_ref20 ref19 ib_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; as xr_ref1
xinv_settle settle settle_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xn_settle ib settle ib_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long enough to keep its charge on opening small
xp_settle ib settle_b ib_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xn_settle, so their charges cancel
xp_base base ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=120 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; base of 120 units, so a range spans 3.1x in current and the step stays under 2 MHz at 576 MHz
xq_base sum ib base vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=120 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt cascode on the unfiltered gate leaves the units 0.4 V, so a range change does not move their drains

* Steer the binary LSBs
* Every cell is cascoded and steers its current into the sum or into vss, so no code change moves a unit drain or kicks the filtered gate.
xinv_bit0 dac0 bit0_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit1 dac1 bit1_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit2 dac2 bit2_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit3 dac3 bit3_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xp_cell0 cell0 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one unit, 32 um2: on 8 um2 one of six mismatch samples at slow gained only 0.07 unit from code 15 to 16
xq_cell0 cas0 ib cell0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xsw0 cas0 sum bit0_b vdd tile_divider_switch
xdump0 cas0 vss dac0 vdd tile_divider_switch
xp_cell1 cell1 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units
xq_cell1 cas1 ib cell1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xsw1 cas1 sum bit1_b vdd tile_divider_switch
xdump1 cas1 vss dac1 vdd tile_divider_switch
xp_cell2 cell2 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units
xq_cell2 cas2 ib cell2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xsw2 cas2 sum bit2_b vdd tile_divider_switch
xdump2 cas2 vss dac2 vdd tile_divider_switch
xp_cell3 cell3 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; eight units
xq_cell3 cas3 ib cell3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xsw3 cas3 sum bit3_b vdd tile_divider_switch
xdump3 cas3 vss dac3 vdd tile_divider_switch

* Steer the thermometer segments
* Segment k carries 16 units and goes to the sum when dac[7:4] is k or more. Its switches form the decode directly, and the dump
* network is the dual of the sum network on the true bits.
xinv_bit4 dac4 bit4_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit5 dac5 bit5_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit6 dac6 bit6_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xinv_bit7 dac7 bit7_b vdd vss tile_divider_inv wp=2 wn=1 ; drives up to 15 switch gates four times the old width within a nanosecond
xp_seg1 seg1 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg1 cseg1 ib seg1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs1a cseg1 sum bit7_b vdd tile_divider_switch
xs1b cseg1 sum bit6_b vdd tile_divider_switch
xs1c cseg1 sum bit5_b vdd tile_divider_switch
xs1d cseg1 sum bit4_b vdd tile_divider_switch
xd1a cseg1 d1a dac7 vdd tile_divider_switch
xd1b d1a d1b dac6 vdd tile_divider_switch
xd1c d1b d1c2 dac5 vdd tile_divider_switch
xd1d d1c2 vss dac4 vdd tile_divider_switch
xp_seg2 seg2 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg2 cseg2 ib seg2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs2a cseg2 sum bit7_b vdd tile_divider_switch
xs2b cseg2 sum bit6_b vdd tile_divider_switch
xs2c cseg2 sum bit5_b vdd tile_divider_switch
xd2a cseg2 d2a dac7 vdd tile_divider_switch
xd2b d2a d2b dac6 vdd tile_divider_switch
xd2c d2b vss dac5 vdd tile_divider_switch
xp_seg3 seg3 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg3 cseg3 ib seg3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs3a cseg3 sum bit7_b vdd tile_divider_switch
xs3b cseg3 sum bit6_b vdd tile_divider_switch
xs3c cseg3 s3a bit5_b vdd tile_divider_switch
xs3d s3a sum bit4_b vdd tile_divider_switch
xd3a cseg3 d3a dac7 vdd tile_divider_switch
xd3b d3a d3b dac6 vdd tile_divider_switch
xd3c d3b vss dac5 vdd tile_divider_switch
xd3d d3b vss dac4 vdd tile_divider_switch
xp_seg4 seg4 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg4 cseg4 ib seg4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs4a cseg4 sum bit7_b vdd tile_divider_switch
xs4b cseg4 sum bit6_b vdd tile_divider_switch
xd4a cseg4 d4a dac7 vdd tile_divider_switch
xd4b d4a vss dac6 vdd tile_divider_switch
xp_seg5 seg5 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg5 cseg5 ib seg5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs5a cseg5 sum bit7_b vdd tile_divider_switch
xs5b cseg5 s5a bit6_b vdd tile_divider_switch
xs5c s5a sum bit5_b vdd tile_divider_switch
xs5d s5a sum bit4_b vdd tile_divider_switch
xd5a cseg5 d5a dac7 vdd tile_divider_switch
xd5b d5a vss dac6 vdd tile_divider_switch
xd5c d5a d5b dac5 vdd tile_divider_switch
xd5d d5b vss dac4 vdd tile_divider_switch
xp_seg6 seg6 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg6 cseg6 ib seg6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs6a cseg6 sum bit7_b vdd tile_divider_switch
xs6b cseg6 s6a bit6_b vdd tile_divider_switch
xs6c s6a sum bit5_b vdd tile_divider_switch
xd6a cseg6 d6a dac7 vdd tile_divider_switch
xd6b d6a vss dac6 vdd tile_divider_switch
xd6c d6a vss dac5 vdd tile_divider_switch
xp_seg7 seg7 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg7 cseg7 ib seg7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs7a cseg7 sum bit7_b vdd tile_divider_switch
xs7b cseg7 s7a bit6_b vdd tile_divider_switch
xs7c s7a s7b bit5_b vdd tile_divider_switch
xs7d s7b sum bit4_b vdd tile_divider_switch
xd7a cseg7 d7a dac7 vdd tile_divider_switch
xd7b d7a vss dac6 vdd tile_divider_switch
xd7c d7a vss dac5 vdd tile_divider_switch
xd7d d7a vss dac4 vdd tile_divider_switch
xp_seg8 seg8 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg8 cseg8 ib seg8 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs8a cseg8 sum bit7_b vdd tile_divider_switch
xd8a cseg8 vss dac7 vdd tile_divider_switch
xp_seg9 seg9 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg9 cseg9 ib seg9 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs9a cseg9 s9a bit7_b vdd tile_divider_switch
xs9b s9a sum bit6_b vdd tile_divider_switch
xs9c s9a sum bit5_b vdd tile_divider_switch
xs9d s9a sum bit4_b vdd tile_divider_switch
xd9a cseg9 vss dac7 vdd tile_divider_switch
xd9b cseg9 d9a dac6 vdd tile_divider_switch
xd9c d9a d9b dac5 vdd tile_divider_switch
xd9d d9b vss dac4 vdd tile_divider_switch
xp_seg10 seg10 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg10 cseg10 ib seg10 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs10a cseg10 s10a bit7_b vdd tile_divider_switch
xs10b s10a sum bit6_b vdd tile_divider_switch
xs10c s10a sum bit5_b vdd tile_divider_switch
xd10a cseg10 vss dac7 vdd tile_divider_switch
xd10b cseg10 d10a dac6 vdd tile_divider_switch
xd10c d10a vss dac5 vdd tile_divider_switch
xp_seg11 seg11 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg11 cseg11 ib seg11 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs11a cseg11 s11a bit7_b vdd tile_divider_switch
xs11b s11a sum bit6_b vdd tile_divider_switch
xs11c s11a s11b bit5_b vdd tile_divider_switch
xs11d s11b sum bit4_b vdd tile_divider_switch
xd11a cseg11 vss dac7 vdd tile_divider_switch
xd11b cseg11 d11a dac6 vdd tile_divider_switch
xd11c d11a vss dac5 vdd tile_divider_switch
xd11d d11a vss dac4 vdd tile_divider_switch
xp_seg12 seg12 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg12 cseg12 ib seg12 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs12a cseg12 s12a bit7_b vdd tile_divider_switch
xs12b s12a sum bit6_b vdd tile_divider_switch
xd12a cseg12 vss dac7 vdd tile_divider_switch
xd12b cseg12 vss dac6 vdd tile_divider_switch
xp_seg13 seg13 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg13 cseg13 ib seg13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs13a cseg13 s13a bit7_b vdd tile_divider_switch
xs13b s13a s13b bit6_b vdd tile_divider_switch
xs13c s13b sum bit5_b vdd tile_divider_switch
xs13d s13b sum bit4_b vdd tile_divider_switch
xd13a cseg13 vss dac7 vdd tile_divider_switch
xd13b cseg13 vss dac6 vdd tile_divider_switch
xd13c cseg13 d13a dac5 vdd tile_divider_switch
xd13d d13a vss dac4 vdd tile_divider_switch
xp_seg14 seg14 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg14 cseg14 ib seg14 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs14a cseg14 s14a bit7_b vdd tile_divider_switch
xs14b s14a s14b bit6_b vdd tile_divider_switch
xs14c s14b sum bit5_b vdd tile_divider_switch
xd14a cseg14 vss dac7 vdd tile_divider_switch
xd14b cseg14 vss dac6 vdd tile_divider_switch
xd14c cseg14 vss dac5 vdd tile_divider_switch
xp_seg15 seg15 ib_f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 units a segment
xq_seg15 cseg15 ib seg15 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, as xq_base
xs15a cseg15 s15a bit7_b vdd tile_divider_switch
xs15b s15a s15b bit6_b vdd tile_divider_switch
xs15c s15b s15c2 bit5_b vdd tile_divider_switch
xs15d s15c2 sum bit4_b vdd tile_divider_switch
xd15a cseg15 vss dac7 vdd tile_divider_switch
xd15b cseg15 vss dac6 vdd tile_divider_switch
xd15c cseg15 vss dac5 vdd tile_divider_switch
xd15d cseg15 vss dac4 vdd tile_divider_switch

* Scale the DAC by range
* range[1:0] sets the sum diode to 80, 52, 36 or 24 fingers against 32 in each tail, so the ranges step by 1.44 to 1.54 in current and cover the tile reference's spread over process, passives and temperature. Scaling the whole DAC keeps the relative step the same in every range, and the ring capacitance stays fixed because a switched capacitor on the ring nodes stopped the ring.
xnand_r2 range0 range1 diode_a vdd vss tile_divider_nand2 ; on below range 3
xinv_r1 range1 diode_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; on below range 2
xnor_r0 range0 range1 diode_c vdd vss tile_divider_nor2 wp=1 wn=0.42 ; on in range 0 only

* Switch each extra finger at its drain and its gate
* An idle finger's gate is held at vss, because with its gate on the sum its channel put about 0.1 pF there in range 3 and slowed
* that range's settling. The drain switches stay for their drop, without which the ranges moved by up to 0.44 code.
* The diode's fingers are the tails' own and sit inside the tail array on a vss that carries no other current, because 1 mV
* between the diode's and the tails' sources moves the tail current by about 1%.
xn_sum sum sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 24 fingers always on, a gain of 1.33 into each ring tail in range 3, where six gave 5.33 and put the diode's flicker on the ring
xn_sum_a sum_a diode_gate_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twelve more below range 3
xn_sw_a sum diode_a sum_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drop under 10 mV at 200 uA
xinv_off_a diode_a diode_off_a vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xn_pass_a sum diode_a diode_gate_a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; no DC current, four times the minimum for four times the gates it charges at a range change
xn_hold_a diode_gate_a diode_off_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; holds the idle gates, sized as xn_pass_a
xn_sum_b sum_b diode_gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sixteen more below range 2
xn_sw_b sum diode_b sum_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drop under 10 mV at 200 uA
xinv_off_b diode_b diode_off_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xn_pass_b sum diode_b diode_gate_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xn_pass_a
xn_hold_b diode_gate_b diode_off_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xn_hold_a
xn_sum_c sum_c diode_gate_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 28 more in range 0, the lowest range reaching 480 MHz at fast and 125 C
xn_sw_c sum diode_c sum_c vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drop under 10 mV at 200 uA
xinv_off_c diode_c diode_off_c vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xn_pass_c sum diode_c diode_gate_c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xn_pass_a
xn_hold_c diode_gate_c diode_off_c vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xn_hold_a

* Mirror the DAC into the tails
* The tails sit on the sum with no filter between. A 250 ohm (600 ohm at slow with high passives) and 0.2 pF filter there made a
* change 4 ns long and left a change into range 3 about 1 code out 20 ns later.
xn_tail_i tail_i sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 32 fingers keep Vdsat under the input pair at 600 uA, about 60 uA at range 0 code 0
xn_tail_q tail_q sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xn_tail_i

* Copy I and Q to CMOS
* The window is the AND of CMOS copies of I and Q, narrowed below 90 degrees by the comparators' offset and carried toward the falling I crossing by their delay.
* A short across I only ever advances this ring, so the locking range sits above the free-running frequency and calibration centres each code in the range it measures.
xcmpa_n cmpa_x in cmpa_t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wider than the other side for the offset that narrows the window
xcmpa_p cmpa_o ip cmpa_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate load on the ring
xcmpa_lx cmpa_x cmpa_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xcmpa_lo cmpa_o cmpa_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the mirror diode
xcmpa_tail cmpa_t sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.3 ring tails, as in the first window, so the delay tracks the ring period
xinv_cmpa cmpa_o win_a vdd vss tile_divider_inv wp=1 wn=0.5 ; light load on the comparator
xcmpb_n cmpb_x qn cmpb_t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wider than the other side for the offset that narrows the window
xcmpb_p cmpb_o qp cmpb_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate load on the ring
xcmpb_lx cmpb_x cmpb_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xcmpb_lo cmpb_o cmpb_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the mirror diode
xcmpb_tail cmpb_t sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.3 ring tails, as in the first window, so the delay tracks the ring period
xinv_cmpb cmpb_o win_b vdd vss tile_divider_inv wp=1 wn=0.5 ; light load on the comparator
xnand_win win_a win_b window_b vdd vss tile_divider_nand2 ; minimum
xinv_win window_b window vdd vss tile_divider_inv wp=2 wn=1 ; drives three NAND inputs

* Shape the clock into pulses of 140 to 275 ps, about a fifth of its period
xinv_clk clk960 clk_b vdd vss tile_divider_inv wp=1 wn=0.5 ; about 3 fF on clk960
xinv_dl1 clk_b dl1 vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.25 ; long channel sets the pulse width, 0.25 um for 0.26 of a clk960 period at slow, clear of 1/3
xinv_dl2 dl1 dl2 vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.25 ; as xinv_dl1
xinv_dl3 dl2 clk_late vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.25 ; as xinv_dl1
xnor_pulse clk_b clk_late pulse vdd vss tile_divider_nor2 ; high while clk960 is high and its late copy still low

* Decode the injection enables
xnand_en1 inj_en inj_str0 en1_b vdd vss tile_divider_nand2 ; static, minimum
xinv_en1 en1_b en1 vdd vss tile_divider_inv ; static, minimum
xnand_en2 inj_en inj_str1 en2_b vdd vss tile_divider_nand2 ; static, minimum
xinv_en2 en2_b en2 vdd vss tile_divider_inv ; static, minimum

* Gate the injection switches
* Each finger has its own NAND, so strength code k enables 1 + k unit switches.
xnand_gate0 pulse window inj_en gate0 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj0 ip gate0 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit switch, lvt for 0.3 V overdrive at ss and -40 C, twice the first unit for the 16-finger ring
xnand_gate1 pulse window en1 gate1 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj1 ip gate1 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one unit for inj_str0
xnand_gate2 pulse window en2 gate2 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj2 ip gate2 in vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two units for inj_str1

* Add wire load estimates
* 4 fF on the ring outputs that also run to the buffer, 10 fF on the mirror rails across the DAC, 20 fF on the sum that runs on to the tails, 1 to 3 fF on local nets
cw_ip ip vss 4f ; wire load estimate
cw_in in vss 4f ; wire load estimate
cw_qp qp vss 4f ; wire load estimate
cw_qn qn vss 4f ; wire load estimate
cw_ib ib vss 10f ; wire load estimate
cw_ib_f ib_f vss 10f ; wire load estimate
cw_sum sum vss 20f ; wire load estimate
cw_window window vss 3f ; wire load estimate
cw_pulse pulse vss 3f ; wire load estimate
cw_tail_i tail_i vss 1f ; wire load estimate
cw_tail_q tail_q vss 1f ; wire load estimate
cw_cmpa_x cmpa_x vss 1f ; wire load estimate
cw_cmpa_o cmpa_o vss 1f ; wire load estimate
cw_cmpa_t cmpa_t vss 1f ; wire load estimate
cw_cmpb_x cmpb_x vss 1f ; wire load estimate
cw_cmpb_o cmpb_o vss 1f ; wire load estimate
cw_cmpb_t cmpb_t vss 1f ; wire load estimate
cw_win_a win_a vss 1f ; wire load estimate
cw_win_b win_b vss 1f ; wire load estimate
cw_window_b window_b vss 1f ; wire load estimate
cw_clk_b clk_b vss 1f ; wire load estimate
cw_dl1 dl1 vss 1f ; wire load estimate
cw_dl2 dl2 vss 1f ; wire load estimate
cw_clk_late clk_late vss 1f ; wire load estimate
cw_gate0 gate0 vss 1f ; wire load estimate
cw_gate1 gate1 vss 1f ; wire load estimate
cw_gate2 gate2 vss 1f ; wire load estimate
cw_en1_b en1_b vss 1f ; wire load estimate
cw_en1 en1 vss 1f ; wire load estimate
cw_en2_b en2_b vss 1f ; wire load estimate
cw_en2 en2 vss 1f ; wire load estimate
cw_bit0_b bit0_b vss 1f ; wire load estimate
cw_bit1_b bit1_b vss 1f ; wire load estimate
cw_bit2_b bit2_b vss 1f ; wire load estimate
cw_bit3_b bit3_b vss 1f ; wire load estimate
cw_bit4_b bit4_b vss 1f ; wire load estimate
cw_bit5_b bit5_b vss 1f ; wire load estimate
cw_bit6_b bit6_b vss 1f ; wire load estimate
cw_bit7_b bit7_b vss 1f ; wire load estimate
cw_cell0 cell0 vss 1f ; wire load estimate
cw_cell1 cell1 vss 1f ; wire load estimate
cw_cell2 cell2 vss 1f ; wire load estimate
cw_cell3 cell3 vss 1f ; wire load estimate
cw_diode_a diode_a vss 1f ; wire load estimate
cw_diode_b diode_b vss 1f ; wire load estimate
cw_diode_c diode_c vss 1f ; wire load estimate
cw_sum_a sum_a vss 1f ; wire load estimate
cw_sum_b sum_b vss 1f ; wire load estimate
cw_sum_c sum_c vss 1f ; wire load estimate
cw_diode_gate_a diode_gate_a vss 1f ; wire load estimate
cw_diode_off_a diode_off_a vss 1f ; wire load estimate
cw_diode_gate_b diode_gate_b vss 1f ; wire load estimate
cw_diode_off_b diode_off_b vss 1f ; wire load estimate
cw_diode_gate_c diode_gate_c vss 1f ; wire load estimate
cw_diode_off_c diode_off_c vss 1f ; wire load estimate
cw_seg1 seg1 vss 1f ; wire load estimate
cw_seg2 seg2 vss 1f ; wire load estimate
cw_seg3 seg3 vss 1f ; wire load estimate
cw_seg4 seg4 vss 1f ; wire load estimate
cw_seg5 seg5 vss 1f ; wire load estimate
cw_seg6 seg6 vss 1f ; wire load estimate
cw_seg7 seg7 vss 1f ; wire load estimate
cw_seg8 seg8 vss 1f ; wire load estimate
cw_seg9 seg9 vss 1f ; wire load estimate
cw_seg10 seg10 vss 1f ; wire load estimate
cw_seg11 seg11 vss 1f ; wire load estimate
cw_seg12 seg12 vss 1f ; wire load estimate
cw_seg13 seg13 vss 1f ; wire load estimate
cw_seg14 seg14 vss 1f ; wire load estimate
cw_seg15 seg15 vss 1f ; wire load estimate
cw_s7b s7b vss 1f ; wire load estimate
cw_s9a s9a vss 1f ; wire load estimate
cw_s10a s10a vss 1f ; wire load estimate
cw_s11a s11a vss 1f ; wire load estimate
cw_s12a s12a vss 1f ; wire load estimate
cw_s13a s13a vss 1f ; wire load estimate
cw_s13b s13b vss 1f ; wire load estimate
cw_s14a s14a vss 1f ; wire load estimate
cw_s14b s14b vss 1f ; wire load estimate
cw_s15a s15a vss 1f ; wire load estimate
cw_s15b s15b vss 1f ; wire load estimate
cw_base base vss 1f ; wire load estimate
cw_cas0 cas0 vss 1f ; wire load estimate
cw_cas1 cas1 vss 1f ; wire load estimate
cw_cas2 cas2 vss 1f ; wire load estimate
cw_cas3 cas3 vss 1f ; wire load estimate
cw_cseg1 cseg1 vss 1f ; wire load estimate
cw_cseg10 cseg10 vss 1f ; wire load estimate
cw_cseg11 cseg11 vss 1f ; wire load estimate
cw_cseg12 cseg12 vss 1f ; wire load estimate
cw_cseg13 cseg13 vss 1f ; wire load estimate
cw_cseg14 cseg14 vss 1f ; wire load estimate
cw_cseg15 cseg15 vss 1f ; wire load estimate
cw_cseg2 cseg2 vss 1f ; wire load estimate
cw_cseg3 cseg3 vss 1f ; wire load estimate
cw_cseg4 cseg4 vss 1f ; wire load estimate
cw_cseg5 cseg5 vss 1f ; wire load estimate
cw_cseg6 cseg6 vss 1f ; wire load estimate
cw_cseg7 cseg7 vss 1f ; wire load estimate
cw_cseg8 cseg8 vss 1f ; wire load estimate
cw_cseg9 cseg9 vss 1f ; wire load estimate
cw_d10a d10a vss 1f ; wire load estimate
cw_d11a d11a vss 1f ; wire load estimate
cw_d13a d13a vss 1f ; wire load estimate
cw_d1a d1a vss 1f ; wire load estimate
cw_d1b d1b vss 1f ; wire load estimate
cw_d1c2 d1c2 vss 1f ; wire load estimate
cw_d2a d2a vss 1f ; wire load estimate
cw_d2b d2b vss 1f ; wire load estimate
cw_d3a d3a vss 1f ; wire load estimate
cw_d3b d3b vss 1f ; wire load estimate
cw_d4a d4a vss 1f ; wire load estimate
cw_d5a d5a vss 1f ; wire load estimate
cw_d5b d5b vss 1f ; wire load estimate
cw_d6a d6a vss 1f ; wire load estimate
cw_d7a d7a vss 1f ; wire load estimate
cw_d9a d9a vss 1f ; wire load estimate
cw_d9b d9b vss 1f ; wire load estimate
cw_s11b s11b vss 1f ; wire load estimate
cw_s15c2 s15c2 vss 1f ; wire load estimate
cw_s3a s3a vss 1f ; wire load estimate
cw_s5a s5a vss 1f ; wire load estimate
cw_s6a s6a vss 1f ; wire load estimate
cw_s7a s7a vss 1f ; wire load estimate
cw_settle_b settle_b vss 1f ; wire load estimate

* Slow the sum
* The larger diode alone would settle the sum in under a nanosecond in range 3, where a ramp of about 2.5 ns keeps the ratio changes
* free of runts, so a capacitor holds the ramp there. It is listed last, so that ngspice draws every other device's mismatch in the
* same order with or without it.
xc_sum sum vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.4 pF beside the tail gates, a ramp of about 2.3 ns at slow in range 3 from four times the old diode gm
.ends tile_divider
