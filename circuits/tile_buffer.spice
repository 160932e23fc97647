* Tile output buffers

.subckt tile_buffer_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tile_buffer_inv

.subckt tile_buffer_tgate a y on on_b vdd vss
xn y on a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, drives one inverter
xp y on_b a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, drives one inverter
.ends tile_buffer_tgate

.subckt tile_buffer_chan inp inn en clk vdd vss

* Convert to single-ended
xpair_p amp_x inn amp_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair at the 1.1 to 1.4 V ring common mode
xpair_n amp_o inp amp_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xpair_p
xmir_x amp_x amp_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xmir_o amp_o amp_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmir_x
xtail amp_t vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; gate at vdd, no bias port, so the tail is set by the ring common mode

* Restore CMOS levels
xinv_a amp_o ck_b vdd vss tile_buffer_inv wp=1.5 wn=1.0 ; wider pfet pulls the duty toward 50%
xinv_b ck_b ck vdd vss tile_buffer_inv wp=2 wn=1 ; drives the flop and the NAND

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
xnand_pa gated_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND sized like the second inverter
xnand_pb gated_b en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnand_pa
xnand_na gated_b ck nand_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two at the pfet width
xnand_nb nand_m en_sync vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two at the pfet width
xinv_drv gated_b clk vdd vss tile_buffer_inv wp=4 wn=2 ; drives 25 fF of route and prescaler

* Add wire load estimates
* 1 fF on nets inside the cell, 2 fF on the clock nets that run to the retiming flop
cw_amp_o amp_o vss 1f ; wire load estimate
cw_ck_b ck_b vss 2f ; wire load estimate
cw_ck ck vss 2f ; wire load estimate
cw_en_sync en_sync vss 1f ; wire load estimate
cw_gated_b gated_b vss 1f ; wire load estimate
cw_master master vss 1f ; wire load estimate
cw_slave slave vss 1f ; wire load estimate
.ends tile_buffer_chan

.subckt tile_buffer ip in qp qn out_en clk_i clk_q vdd vss

* Buffer I and Q through identical channels
xchan_i ip in out_en clk_i vdd vss tile_buffer_chan
xchan_q qp qn out_en clk_q vdd vss tile_buffer_chan
cw_out_en out_en vss 2f ; wire load estimate
.ends tile_buffer
