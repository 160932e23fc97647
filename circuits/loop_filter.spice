* Loop filter with preset taps
.subckt loop_filter vctrl preset0 preset1 preset2 ib vdd vss

* series RC and shunt capacitor
xr_zero vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=37 ; 8.8 kohm, wide for low 1/f and head share
xc_one zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8 m=36 ; 65 pF in 36 plates
xc_two vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9 ; 2.6 pF

* preset enable
xp_nor_a nor_ab preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x for the series stack, static
xp_nor_b nor_bc preset1 nor_ab vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x for the series stack, static
xp_nor_c enable_b preset2 nor_bc vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x for the series stack, static
xn_nor_a enable_b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_nor_b enable_b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_nor_c enable_b preset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_en enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_en enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* middle tap divider, 0.47 vdd
xp_div div_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 200 ohm, folded into the string lengths
xr_top div_top tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=15 ; 0.53 of the string, trimmed for the switch drops
xr_bottom tap_mid div_bottom vss sky130_fd_pr__res_high_po w=0.35 l=13.55 ; 30 kohm string, 7.5 kohm at the tap
xn_div div_bottom enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 200 ohm

* offset legs, twice ib through each R_g
xp_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ten units of ib
xp_src_high src_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice ib into tap_high, 18.6 uA at typical
xp_sw_high tap_high enable_b src_high vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, drop absorbed by the source
xp_src_sink src_sink ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice ib into the sink diode
xp_sw_sink sink_ref enable_b src_sink vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xp_sw_high
xn_sink_ref sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 unit diode
xn_sink sink_low sink_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice ib out of tap_low
xn_sw_low tap_low enable sink_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch, static
xr_gain_high tap_high tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=7 ; R_g 7.9 kohm, I_g*R_g 0.135 to 0.154 V over the corners
xr_gain_low tap_mid tap_low vss sky130_fd_pr__res_high_po w=0.35 l=7 ; matches xr_gain_high

* tap switches
xp_inv0 preset0_b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv0 preset0_b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_tg0 vctrl preset0 tap_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for overdrive at 1.1 V and 1.71 V
xp_tg0 vctrl preset0_b tap_low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; covers the high tap where the nmos runs out of overdrive
xp_inv1 preset1_b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv1 preset1_b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_tg1 vctrl preset1 tap_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xn_tg0
xp_tg1 vctrl preset1_b tap_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xp_tg0
xp_inv2 preset2_b preset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv2 preset2_b preset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_tg2 vctrl preset2 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xn_tg0
xp_tg2 vctrl preset2_b tap_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xp_tg0

* wire load estimates
cw_vctrl vctrl vss 10f ; wire load estimate, 2 to 5 fF for local nets and 10 fF for the route to the pump and ring
cw_zero zero vss 5f ; wire load estimate
cw_tap_low tap_low vss 3f ; wire load estimate
cw_tap_mid tap_mid vss 3f ; wire load estimate
cw_tap_high tap_high vss 3f ; wire load estimate
cw_enable enable vss 3f ; wire load estimate
cw_enable_b enable_b vss 3f ; wire load estimate
cw_ib ib vss 5f ; wire load estimate
cw_sink_ref sink_ref vss 2f ; wire load estimate
cw_preset0_b preset0_b vss 2f ; wire load estimate
cw_preset1_b preset1_b vss 2f ; wire load estimate
cw_preset2_b preset2_b vss 2f ; wire load estimate
.ends loop_filter
