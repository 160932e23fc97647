* Tile quadrature divider

.subckt tile_divider_stage inp inn outp outn tail vdd vss
xin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, Vgs about 0.85 V leaves the tail 0.3 V
xin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xin_p
xload_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt diode load keeps the common mode above 1.1 V
xload_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xload_p
xlatch_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wider than the diode for the hysteresis a two-stage ring needs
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

.subckt tile_divider_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the rise back to off, so small
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulse input on top for the fastest fall
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of three, so twice the inverter width
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static enable at the bottom
.ends tile_divider_nand3

.subckt tile_divider_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of two, so three times the nfet width
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xpa
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-down, small
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-down, small
.ends tile_divider_nor2

.subckt tile_divider clk960 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 inj_str0 inj_str1 inj_en ib ip in qp qn vdd vss

* Form the quadrature ring
xstage_i qn qp ip in tail_i vdd vss tile_divider_stage
xstage_q ip in qp qn tail_q vdd vss tile_divider_stage
xc_ip ip vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 ; sets the span of the DAC to 480 to 720 MHz at every corner
xc_in in vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 ; sets the span of the DAC to 480 to 720 MHz at every corner
xc_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 ; sets the span of the DAC to 480 to 720 MHz at every corner
xc_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 ; sets the span of the DAC to 480 to 720 MHz at every corner

* Mirror the bias into the DAC and the tails
xp_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 units of 0.25 uA take the 10 uA bias
xp_base sum ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; base of 10 uA puts code 0 below 480 MHz at fast
xp_cell0 cell0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit of 0.25 uA, long for matching
xp_sw0 sum bit0_b cell0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch drop under 20 mV
xinv_bit0 dac0 bit0_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell1 cell1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 units of 0.25 uA, long for matching
xp_sw1 sum bit1_b cell1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch drop under 20 mV
xinv_bit1 dac1 bit1_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell2 cell2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units of 0.25 uA, long for matching
xp_sw2 sum bit2_b cell2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch drop under 20 mV
xinv_bit2 dac2 bit2_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell3 cell3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 units of 0.25 uA, long for matching
xp_sw3 sum bit3_b cell3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch drop under 20 mV
xinv_bit3 dac3 bit3_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell4 cell4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 units of 0.25 uA, long for matching
xp_sw4 sum bit4_b cell4 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch drop under 20 mV
xinv_bit4 dac4 bit4_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell5 cell5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 32 units of 0.25 uA, long for matching
xp_sw5 sum bit5_b cell5 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch drop under 20 mV
xinv_bit5 dac5 bit5_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell6 cell6 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 64 units of 0.25 uA, long for matching
xp_sw6 sum bit6_b cell6 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch drop under 20 mV
xinv_bit6 dac6 bit6_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xp_cell7 cell7 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 128 units of 0.25 uA, long for matching
xp_sw7 sum bit7_b cell7 vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; switch drop under 20 mV
xinv_bit7 dac7 bit7_b vdd vss tile_divider_inv wp=0.5 wn=0.42 ; static, minimum
xn_sum sum sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; DAC output diode, 1:3 to each tail
xn_tail_i tail_i sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 to 221 uA over the code, wide for a low Vdsat
xn_tail_q tail_q sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xn_tail_i

* Copy I and Q to CMOS
* The comparators trip off centre, which narrows the AND of the two copies below 90 degrees. Their delay moves the window from 90-180 degrees of I onto the falling I crossing.
xcmpa_n cmpa_x in cmpa_t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wider than the other side for the offset that narrows the window
xcmpa_p cmpa_o ip cmpa_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate load on the ring
xcmpa_lx cmpa_x cmpa_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xcmpa_lo cmpa_o cmpa_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the mirror diode
xcmpa_tail cmpa_t sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 times the DAC current, so the delay tracks the ring period
xinv_cmpa cmpa_o win_a vdd vss tile_divider_inv wp=1 wn=0.5 ; light load on the comparator
xcmpb_n cmpb_x qn cmpb_t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wider than the other side for the offset that narrows the window
xcmpb_p cmpb_o qp cmpb_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate load on the ring
xcmpb_lx cmpb_x cmpb_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xcmpb_lo cmpb_o cmpb_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the mirror diode
xcmpb_tail cmpb_t sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 times the DAC current, so the delay tracks the ring period
xinv_cmpb cmpb_o win_b vdd vss tile_divider_inv wp=1 wn=0.5 ; light load on the comparator
xnand_win win_a win_b window_b vdd vss tile_divider_nand2 ; minimum
xinv_win window_b window vdd vss tile_divider_inv wp=2 wn=1 ; drives three NAND inputs

* Shape the clock into pulses of about 210 ps
xinv_clk clk960 clk_b vdd vss tile_divider_inv wp=1 wn=0.5 ; about 3 fF on clk960
xinv_dl1 clk_b dl1 vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.28 ; long channel sets the pulse width
xinv_dl2 dl1 dl2 vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.28 ; as xinv_dl1
xinv_dl3 dl2 clk_late vdd vss tile_divider_inv wp=1.0 wn=0.5 l=0.28 ; as xinv_dl1
xnor_pulse clk_b clk_late pulse vdd vss tile_divider_nor2 ; high while clk960 is high and its late copy still low

* Decode the injection enables
xnand_en1 inj_en inj_str0 en1_b vdd vss tile_divider_nand2 ; static, minimum
xinv_en1 en1_b en1 vdd vss tile_divider_inv ; static, minimum
xnand_en2 inj_en inj_str1 en2_b vdd vss tile_divider_nand2 ; static, minimum
xinv_en2 en2_b en2 vdd vss tile_divider_inv ; static, minimum

* Gate the injection switches
* Each finger has its own NAND, so strength code k enables 1 + k unit switches.
xnand_gate0 pulse window inj_en gate0 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj0 ip gate0 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit switch, lvt for 0.3 V overdrive at ss and -40 C
xnand_gate1 pulse window en1 gate1 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj1 ip gate1 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit for inj_str0
xnand_gate2 pulse window en2 gate2 vdd vss tile_divider_nand3 ; pulls the gate to vss for the overdrive
xp_inj2 ip gate2 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two units for inj_str1

* Add wire load estimates
* 2 fF on short local nets, 4 fF on the ring outputs that also run to the buffer
cw_ip ip vss 4f ; wire load estimate
cw_in in vss 4f ; wire load estimate
cw_qp qp vss 4f ; wire load estimate
cw_qn qn vss 4f ; wire load estimate
cw_tail_i tail_i vss 1f ; wire load estimate
cw_tail_q tail_q vss 1f ; wire load estimate
cw_sum sum vss 3f ; wire load estimate
cw_ib ib vss 2f ; wire load estimate
cw_cmpa_o cmpa_o vss 1f ; wire load estimate
cw_cmpb_o cmpb_o vss 1f ; wire load estimate
cw_win_a win_a vss 1f ; wire load estimate
cw_win_b win_b vss 1f ; wire load estimate
cw_window window vss 3f ; wire load estimate
cw_clk_b clk_b vss 1f ; wire load estimate
cw_clk_late clk_late vss 1f ; wire load estimate
cw_pulse pulse vss 3f ; wire load estimate
cw_gate0 gate0 vss 2f ; wire load estimate
cw_gate1 gate1 vss 2f ; wire load estimate
cw_gate2 gate2 vss 2f ; wire load estimate
cw_en1 en1 vss 1f ; wire load estimate
cw_en2 en2 vss 1f ; wire load estimate
.ends tile_divider
