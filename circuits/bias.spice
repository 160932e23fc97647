* Bias: constant-gm core and ring current
.subckt bias ib_cp ib_flt ib_vco ib_cml ib_tile ib_tbuf vdd vss

* beta multiplier core
xp_left ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide so vdd-Vsg leaves room for the 4x leg at 1.71 V
xp_right pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xp_left
xn_unit ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for low lambda, Vov about 0.15 V
xn_wide pg ng degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; K = 4
xr_degen degen vss vss sky130_fd_pr__res_high_po w=0.35 l=7.6 ; sets 10 uA per leg

* start-up leg
xp_bleed kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sub-uA pull-up, always on
xn_sense kick ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds kick low once the core runs
xn_kick pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls pg low while the core is dead

* ring current, Vgs over R
* The ring's frequency at a fixed current rises with temperature, so the rings take a current
* that falls about 0.1 %/K, where the core's rises about 0.3 %/K. The pump and the filter taps
* take it too, both from copies of one device, because GAIN picks cp_code once at start-up:
* on the core the loop gain at that code rose about 1.9 times from -40 to 125 C.
xn_ring_ref ry rx vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; weak inversion, Vgs falls about 2 mV/K
xn_ring_follow rz ry rx vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; lvt, holds Vgs of xn_ring_ref across xr_ring, wide so rx stays a fast node
xr_ring rx vss vss sky130_fd_pr__res_high_po w=0.35 l=62 ; about 62 kohm, 10 uA at typical
xp_ring_diode rz rz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt leaves the follower drain room at 1.71 V and -40 C
xp_ring_mirror ry rz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1 into xn_ring_ref
xc_ring ry vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; about 4 pF, dominant pole of the Vgs loop below the follower's
xp_ring_sense rk rz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; holds rk high while the ring current flows
xn_ring_sink rk ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1.2 uA from the core, pulls rk low while the ring current is dead
xp_ring_kick ry rk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts ry while rk is low

* ring current for the pump, the taps and the tile
* A second diode carries them, because two more gates on rx made the Vgs loop ring at about
* 8 MHz for 4 us after start-up.
xp_ring_out rc rz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 15/16 of xp_ring_mirror, whose drain sits about 0.3 V higher
xn_ring_out rc rc vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; diode matching xn_ring_ref

* output mirrors
xn_vco ib_vco rx vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; ring current for the VCO floor, copy of xn_ring_ref
xn_cp ib_cp rc vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; copy of xn_ring_out, pump unit 59.5 uA at typical
xn_flt ib_flt rc vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; copy of xn_ring_out, the taps' I_g
xn_cml ib_cml ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
* The tile takes 22% of its reference from the core. The ring current alone falls about
* 0.16 %/K, and a calibrated tile code on it lost lock 4 C away at typical. The ring's own drift
* at a fixed current changes sign with that current, so no share holds every target, and 22%
* balances 720 MHz at typical against 576 MHz at slow.
xn_tile ib_tile rc vss vss sky130_fd_pr__nfet_01v8 w=37.44 l=4 m=4 ad=10.86 as=10.86 pd=75.46 ps=75.46 ; 78% of four copies of xn_ring_out, so that the tile DAC's units carry four times the old current
xn_tile_core ib_tile ng vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=4 m=4 ad=0.51 as=0.51 pd=4.10 ps=4.10 ; 22% of four copies of xn_unit, rising about 0.3 %/K
xn_tbuf ib_tbuf ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit

* wire load estimates
cw_ng ng vss 5f ; wire load estimate
cw_pg pg vss 2f ; wire load estimate
cw_kick kick vss 1f ; wire load estimate
cw_ry ry vss 2f ; wire load estimate
cw_rx rx vss 2f ; wire load estimate
cw_rk rk vss 1f ; wire load estimate
cw_rc rc vss 2f ; wire load estimate
cw_ib_cp ib_cp vss 20f ; wire load estimate, 20 fF for each route across the macro, 1 to 5 fF locally
cw_ib_flt ib_flt vss 20f ; wire load estimate
cw_ib_vco ib_vco vss 20f ; wire load estimate
cw_ib_cml ib_cml vss 20f ; wire load estimate
cw_ib_tile ib_tile vss 20f ; wire load estimate
cw_ib_tbuf ib_tbuf vss 20f ; wire load estimate
.ends bias
