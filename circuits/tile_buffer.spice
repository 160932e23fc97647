* Tile output buffers

.subckt tile_buffer_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tile_buffer_inv

.subckt tile_buffer_tgate a y on on_b vdd vss
xn y on a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, drives one inverter
xp y on_b a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, drives one inverter
.ends tile_buffer_tgate

.subckt tile_buffer_amp inp inn cp cn out nbias vdd vss
xpair_x mir inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice minimum length for matching, about 7 fF on the ring
xpair_o out inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xpair_x
xmir_x mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wide, so the balanced output sits near the inverter threshold
xmir_o out mir vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xmir_x
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; six units, 60 uA

* Trim the offset from the duty loop
xaux_o out cp aux vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for a small offset of its own
xaux_x mir cn aux vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xaux_o
xaux_tail aux nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; six units, as strong as the main tail
cw_out out vss 1f ; wire load estimate
cw_mir mir vss 1f ; wire load estimate
.ends tile_buffer_amp

.subckt tile_buffer_chan inp inn en nbias clk vdd vss

* Amplify to a single-ended clock
xamp inn inp avg_p avg_n amp nbias vdd vss tile_buffer_amp

* Restore CMOS levels
xinv_in amp ck_b vdd vss tile_buffer_inv wp=2.4 wn=0.8 ; threshold above the balanced amplifier level
xinv_ck ck_b ck vdd vss tile_buffer_inv wp=2 wn=1 ; drives the flop and the NAND, high while inp is above inn

* Average the clock and its complement
* The two averages steer the auxiliary pair of the amplifier, which cancels its offset and the skew of the inverters.
xr_avg_p ck avg_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; about 100 kohm
xr_avg_n ck_b avg_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; matches xr_avg_p
xc_avg_p avg_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, 40 ns with the resistor
xc_avg_n avg_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matches xc_avg_p

* Retime the enable on the falling clock edge
* The enable then changes only while the clock is low, so the NAND never cuts a pulse short.
xtg_master en master ck ck_b vdd vss tile_buffer_tgate
xinv_m1 master master_b vdd vss tile_buffer_inv ; minimum
xinv_m2 master_b master_fb vdd vss tile_buffer_inv wp=0.5 wn=0.42 ; weak keeper
xtg_mhold master_fb master ck_b ck vdd vss tile_buffer_tgate
xtg_slave master_b slave ck_b ck vdd vss tile_buffer_tgate
xinv_s1 slave en_sync vdd vss tile_buffer_inv ; minimum
xinv_s2 en_sync slave_fb vdd vss tile_buffer_inv wp=0.5 wn=0.42 ; weak keeper
xtg_shold slave_fb slave ck ck_b vdd vss tile_buffer_tgate

* Gate and drive the output
xnand_pa gated_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sized with the driver for a centred output
xnand_pb gated_b en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches xnand_pa
xnand_na gated_b ck nand_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xnand_nb nand_m en_sync vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xinv_drv gated_b clk vdd vss tile_buffer_inv wp=3.5 wn=2 ; drives 25 fF of route and prescaler, outside the duty loop

* Add wire load estimates
* 1 fF on nets inside the cell, 2 fF on the clock nets that run to the retiming flop
cw_amp amp vss 1f ; wire load estimate
cw_ck_b ck_b vss 2f ; wire load estimate
cw_ck ck vss 2f ; wire load estimate
cw_en_sync en_sync vss 1f ; wire load estimate
cw_gated_b gated_b vss 1f ; wire load estimate
cw_master master vss 1f ; wire load estimate
cw_slave slave vss 1f ; wire load estimate
.ends tile_buffer_chan

.subckt tile_buffer ip in qp qn out_en ib clk_i clk_q vdd vss

* Take the bias
* ib_tbuf is a 10 uA sink in the bias block, so it is terminated by a pfet diode and turned into an nfet reference.
xp_ib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; terminates the 10 uA sink, long for matching
xp_nb nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies 10 uA into the tail reference
xn_nb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one tail unit

* Buffer I and Q through identical channels
xchan_i ip in out_en nbias clk_i vdd vss tile_buffer_chan
xchan_q qp qn out_en nbias clk_q vdd vss tile_buffer_chan
cw_nbias nbias vss 2f ; wire load estimate
cw_out_en out_en vss 2f ; wire load estimate
.ends tile_buffer
