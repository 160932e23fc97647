* Charge pump
.subckt charge_pump up upb dn dnb code0 code1 code2 ib vctrl vdd vss

* reference diode and cascode biases
xp_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=1 m=10 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 ; ten units of ib, 7% narrow for the low Vsd of the cascoded copies
xp_leg_a nbc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 units for the weak diode
xn_nbc nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak diode, vbnc about Vgs + 0.25 V
xn_leg_b pbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copies xn_nbc
xp_pbc pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak diode, vbpc about Vsg + 0.25 V

* nmos reference leg
xp_leg_c pc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same units as the up sources
xp_leg_cc nbn pbc pc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same units as the up cascodes
xn_ref_c nbn nbc nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same units as the down cascodes
xn_ref nc nbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low-voltage cascode diode, Vds matches the down sources

* thermometer decode, stepK high when the code is at least K
xp_inv_c0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_c0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s1_a s1_ab code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x for the series stack, static
xp_s1_b s1_bc code1 s1_ab vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xp_s1_a
xp_s1_c step1_b code2 s1_bc vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xp_s1_a
xn_s1_0 step1_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s1_1 step1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s1_2 step1_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s2_a s2_ab code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for the series stack, static
xp_s2_b step2_b code2 s2_ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xp_s2_a
xn_s2_1 step2_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s2_2 step2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s3_2 s3_m code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for the series stack, static
xp_s3_1 step3_b code1 s3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xp_s3_2
xp_s3_0 step3_b code0 s3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xp_s3_2
xn_s3_2 step3_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s3_1 step3_b code1 s3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s3_0 s3_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s4 step4_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_s4 step4_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s5_2 step5_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xp_s5_1 s5_p code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for the series stack, static
xp_s5_0 step5_b code0 s5_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xp_s5_1
xn_s5_2 step5_b code2 s5_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s5_1 s5_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s5_0 s5_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s6_2 step6_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xp_s6_1 step6_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_s6_2 step6_b code2 s6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s6_1 s6_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xp_s7_0 step7_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xp_s7_1 step7_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xp_s7_2 step7_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_s7_2 step7_b code2 s7_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s7_1 s7_a code1 s7_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_s7_0 s7_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* segment gate switches
xp_inv_s1 step1 step1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s1 step1 step1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up1 gate_up1 step1 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up1 gate_up1 step1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn1 gate_dn1 step1 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn1 gate_dn1 step1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s2 step2 step2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s2 step2 step2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up2 gate_up2 step2 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up2 gate_up2 step2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn2 gate_dn2 step2 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn2 gate_dn2 step2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s3 step3 step3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s3 step3 step3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up3 gate_up3 step3 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up3 gate_up3 step3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn3 gate_dn3 step3 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn3 gate_dn3 step3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s4 step4 step4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s4 step4 step4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up4 gate_up4 step4 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up4 gate_up4 step4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn4 gate_dn4 step4 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn4 gate_dn4 step4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s5 step5 step5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s5 step5 step5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up5 gate_up5 step5 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up5 gate_up5 step5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn5 gate_dn5 step5 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn5 gate_dn5 step5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s6 step6 step6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s6 step6 step6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up6 gate_up6 step6 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up6 gate_up6 step6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn6 gate_dn6 step6 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn6 gate_dn6 step6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss
xp_inv_s7 step7 step7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
xn_inv_s7 step7 step7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xn_pass_up7 gate_up7 step7 ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes ib near 0.7 V, static
xp_park_up7 gate_up7 step7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vdd
xn_pass_dn7 gate_dn7 step7 nbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes nbn, static
xn_park_dn7 gate_dn7 step7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the segment at vss

* up sources
xp_up_base xu_base ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 64 units of ib/10, 0.93 uA each on the 9.3 uA ring current at typical
xp_upc_base yu pbc xu_base vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_1 xu_1 gate_up1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 units, each total is 64*1.12^code rounded to a unit
xp_upc_1 yu pbc xu_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_2 xu_2 gate_up2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 units
xp_upc_2 yu pbc xu_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_3 xu_3 gate_up3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 units
xp_upc_3 yu pbc xu_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_4 xu_4 gate_up4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 11 units
xp_upc_4 yu pbc xu_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_5 xu_5 gate_up5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 12 units
xp_upc_5 yu pbc xu_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_6 xu_6 gate_up6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 13 units
xp_upc_6 yu pbc xu_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit
xp_up_7 xu_7 gate_up7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 15 units
xp_upc_7 yu pbc xu_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one cascode unit per source unit

* down sources
xn_dn_base xd_base nbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 64 units
xn_dnc_base yd nbc xd_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_1 xd_1 gate_dn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 units
xn_dnc_1 yd nbc xd_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_2 xd_2 gate_dn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8 units
xn_dnc_2 yd nbc xd_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_3 xd_3 gate_dn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 units
xn_dnc_3 yd nbc xd_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_4 xd_4 gate_dn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 11 units
xn_dnc_4 yd nbc xd_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_5 xd_5 gate_dn5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 12 units
xn_dnc_5 yd nbc xd_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_6 xd_6 gate_dn6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 13 units
xn_dnc_6 yd nbc xd_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit
xn_dn_7 xd_7 gate_dn7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 15 units
xn_dnc_7 yd nbc xd_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one cascode unit per source unit

* steering switches
xp_sw_up vctrl upb yu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt keeps yu close to vctrl at 1.1 V
xp_sw_upd dummy up yu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xp_sw_up
xn_sw_dn vctrl dn yd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for overdrive at vctrl 1.1 V
xn_sw_dnd dummy dnb yd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xn_sw_dn

* replica follower holding dummy at vctrl
xn_amp_p amid vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt pair keeps the tail out of triode at 0.6 V
xn_amp_m dummy dummy tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xn_amp_p
xp_amp_d amid amid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 19 uA at Vsg near 1.1 V at typical
xp_amp_o dummy amid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xp_amp_d
xn_tail tail nbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 units, covers the up/down mismatch with margin

* bias decoupling and dummy hold
xc_ib vdd ib sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, holds ib against switching kicks
xc_nbn nbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, holds nbn against switching kicks
xc_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; 4 pF, slows the dummy droop during one-sided pulses

* wire load estimates
cw_vctrl vctrl vss 10f ; wire load estimate, 2 to 5 fF for local nets and 10 fF for the route to the filter and ring
cw_dummy dummy vss 3f ; wire load estimate
cw_yu yu vss 2f ; wire load estimate
cw_yd yd vss 2f ; wire load estimate
cw_ib ib vss 5f ; wire load estimate
cw_nbn nbn vss 3f ; wire load estimate
cw_nbc nbc vss 3f ; wire load estimate
cw_pbc pbc vss 3f ; wire load estimate
cw_amid amid vss 1f ; wire load estimate
.ends charge_pump
