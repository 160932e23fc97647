* Constant-gm bias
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

* output mirrors
xn_cp ib_cp ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
xn_flt ib_flt ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
xn_vco ib_vco ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
xn_cml ib_cml ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
xn_tile ib_tile ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit
xn_tbuf ib_tbuf ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn_unit

* wire load estimates
cw_ng ng vss 5f ; wire load estimate
cw_pg pg vss 2f ; wire load estimate
cw_kick kick vss 1f ; wire load estimate
cw_ib_cp ib_cp vss 20f ; wire load estimate, 20 fF for each route across the macro, 1 to 5 fF locally
cw_ib_flt ib_flt vss 20f ; wire load estimate
cw_ib_vco ib_vco vss 20f ; wire load estimate
cw_ib_cml ib_cml vss 20f ; wire load estimate
cw_ib_tile ib_tile vss 20f ; wire load estimate
cw_ib_tbuf ib_tbuf vss 20f ; wire load estimate
.ends bias
